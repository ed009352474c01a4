MOS gm/ID tables
* W = 10 um in two fingers; hv (L = 0.45 and 1 um) at VDS = 0.5 V, lv at |VDS| = 0.6 V; 27 C

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wd=10u

vdh dh 0 0.5
vgh gh 0 0
xhv dh gh 0 0 sg13_hv_nmos w={wd} l=0.45u ng=2 ad=2.6p as=4.4p pd=11.4u ps=22.8u

vdk dk 0 0.5
vgk gk 0 0
xhk dk gk 0 0 sg13_hv_nmos w={wd} l=1u ng=2 ad=2.6p as=4.4p pd=11.4u ps=22.8u

vdl dl 0 0.6
vgl gl 0 0
xlv dl gl 0 0 sg13_lv_nmos w={wd} l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u

vdp dp 0 -0.6
vgp gp 0 0
xlp dp gp 0 0 sg13_lv_pmos w={wd} l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u

.control

* sweep hv nmos
echo "table sg13_hv_nmos: vgs_v,id_per_um_a,gm_over_id,gm_over_gds,vdsat_v,ft_ghz"
let vgs = 0.2
let count = 0
while count < 31
  alter vgh dc = $&vgs
  op
  let id = abs(@n.xhv.nsg13_hv_nmos[ids])
  let gmid = @n.xhv.nsg13_hv_nmos[gm] / id
  let gain = @n.xhv.nsg13_hv_nmos[gm] / @n.xhv.nsg13_hv_nmos[gds]
  let vdsat = abs(@n.xhv.nsg13_hv_nmos[vdss])
  let ft = @n.xhv.nsg13_hv_nmos[gm] / (2 * 3.14159265 * @n.xhv.nsg13_hv_nmos[cgg]) / 1e9
  let idw = id / 10
  echo "row sg13_hv_nmos: $&vgs,$&idw,$&gmid,$&gain,$&vdsat,$&ft"
  destroy all
  let vgs = vgs + 0.04
  let count = count + 1
end

* sweep hv nmos, long
echo "table sg13_hv_nmos_l1u: vgs_v,id_per_um_a,gm_over_id,gm_over_gds,vdsat_v,ft_ghz"
let vgs = 0.2
let count = 0
while count < 31
  alter vgk dc = $&vgs
  op
  let id = abs(@n.xhk.nsg13_hv_nmos[ids])
  let gmid = @n.xhk.nsg13_hv_nmos[gm] / id
  let gain = @n.xhk.nsg13_hv_nmos[gm] / @n.xhk.nsg13_hv_nmos[gds]
  let vdsat = abs(@n.xhk.nsg13_hv_nmos[vdss])
  let ft = @n.xhk.nsg13_hv_nmos[gm] / (2 * 3.14159265 * @n.xhk.nsg13_hv_nmos[cgg]) / 1e9
  let idw = id / 10
  echo "row sg13_hv_nmos_l1u: $&vgs,$&idw,$&gmid,$&gain,$&vdsat,$&ft"
  destroy all
  let vgs = vgs + 0.04
  let count = count + 1
end

* sweep lv nmos
echo "table sg13_lv_nmos: vgs_v,id_per_um_a,gm_over_id,gm_over_gds,vdsat_v,ft_ghz"
let vgs = 0.2
let count = 0
while count < 31
  alter vgl dc = $&vgs
  op
  let id = abs(@n.xlv.nsg13_lv_nmos[ids])
  let gmid = @n.xlv.nsg13_lv_nmos[gm] / id
  let gain = @n.xlv.nsg13_lv_nmos[gm] / @n.xlv.nsg13_lv_nmos[gds]
  let vdsat = abs(@n.xlv.nsg13_lv_nmos[vdss])
  let ft = @n.xlv.nsg13_lv_nmos[gm] / (2 * 3.14159265 * @n.xlv.nsg13_lv_nmos[cgg]) / 1e9
  let idw = id / 10
  echo "row sg13_lv_nmos: $&vgs,$&idw,$&gmid,$&gain,$&vdsat,$&ft"
  destroy all
  let vgs = vgs + 0.04
  let count = count + 1
end

* sweep lv pmos
echo "table sg13_lv_pmos: vgs_v,id_per_um_a,gm_over_id,gm_over_gds,vdsat_v,ft_ghz"
let vgs = 0.2
let count = 0
while count < 31
  alter vgp dc = -$&vgs
  op
  let id = abs(@n.xlp.nsg13_lv_pmos[ids])
  let gmid = @n.xlp.nsg13_lv_pmos[gm] / id
  let gain = @n.xlp.nsg13_lv_pmos[gm] / @n.xlp.nsg13_lv_pmos[gds]
  let vdsat = abs(@n.xlp.nsg13_lv_pmos[vdss])
  let ft = @n.xlp.nsg13_lv_pmos[gm] / (2 * 3.14159265 * @n.xlp.nsg13_lv_pmos[cgg]) / 1e9
  let idw = id / 10
  echo "row sg13_lv_pmos: $&vgs,$&idw,$&gmid,$&gain,$&vdsat,$&ft"
  destroy all
  let vgs = vgs + 0.04
  let count = count + 1
end
.endc
.end
