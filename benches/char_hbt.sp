npn13G2 gm/IC table
* Nx = 1, VCE = 1.0 V, 27 C; one row a bias point

.lib cornerHBT.lib hbt_typ
.temp 27

vc c 0 1.0
vb b 0 0.80 ac 1
xq c b 0 0 npn13G2 Nx=1

.control
set wr_singlescale
echo "table: vbe_v,ic_a,gm_s,gm_over_ic,beta,ft_ghz,cpi_f,cmu_f"
let vbe = 0.70
let count = 0
while count < 41
  alter vb dc = $&vbe
  ac lin 1 10e9 10e9
  let ft = 10 * abs(i(vc) / i(vb))
  set ftval = "$&ft"
  destroy all
  op
  let ic = -i(vc)
  let gm = @q.xq.qnpn13g2[gm]
  let gmic = gm / ic
  let beta = ic / -i(vb)
  let cpi = @q.xq.qnpn13g2[cbe] + @q.xq.qnpn13g2[cbep]
  let cmu = @q.xq.qnpn13g2[cbc] + @q.xq.qnpn13g2[cbcp]
  echo "row: $&vbe,$&ic,$&gm,$&gmic,$&beta,$ftval,$&cpi,$&cmu"
  destroy all
  let vbe = vbe + 0.0075
  let count = count + 1
end
.endc
.end
