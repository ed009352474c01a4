* Pohvim steal DAC

.subckt pvs_dac out vdd vss vddd c5 c4 c3 c2 c1 c0 vbn vbc

* Sink bit 0, 7.6 uA
* Every sink device is the 5u/1u unit of the reference at 2 uA/um, because scaled widths drifted
* 40 % against it over temperature. Five in series over six in parallel pass 0.19 of a unit, and
* four such stacks make the bit, so 63 LSBs equal twice I_on.
xs0a d0 vbn s0a vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=4
xs0b s0a vbn s0b vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=4
xs0c s0b vbn s0c vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=4
xs0d s0c vbn s0d vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=4
xs0e s0d vbn s0e vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=4
xs0f s0e vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=24

* Steer bit 0 through its switches and cascodes
* The lv switches sit in deep triode, so the sink drain follows the cascode and not vddd. They are
* kept small (3.8 uA/um), because their gate and drain charge on the cascode sources sets how fast
* a code settles. The hv cascodes at twice the unit density hold the switch sources near 0.5 V.
xw0o co0 p0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xw0d cd0 n0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xk0o out vbc co0 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=4
xk0d vdd vbc cd0 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=4

* Drive bit 0's switches
* A strong pull-up and a weak pull-down put the crossing high, so both switches are never open at once
xi0n n0 c0 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xi0p n0 c0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4
xj0n p0 n0 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xj0p p0 n0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4

* Sink bit 1
xs1a d1 vbn s1a vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=8
xs1b s1a vbn s1b vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=8
xs1c s1b vbn s1c vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=8
xs1d s1c vbn s1d vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=8
xs1e s1d vbn s1e vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=8
xs1f s1e vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=48

* Steer bit 1 through its switches and cascodes
xw1o co1 p1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xw1d cd1 n1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xk1o out vbc co1 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=8
xk1d vdd vbc cd1 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=8

* Drive bit 1's switches
xi1n n1 c1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xi1p n1 c1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4
xj1n p1 n1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xj1p p1 n1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4

* Sink bit 2
xs2a d2 vbn s2a vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=16
xs2b s2a vbn s2b vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=16
xs2c s2b vbn s2c vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=16
xs2d s2c vbn s2d vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=16
xs2e s2d vbn s2e vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=16
xs2f s2e vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=96

* Steer bit 2 through its switches and cascodes
xw2o co2 p2 d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xw2d cd2 n2 d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xk2o out vbc co2 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=16
xk2d vdd vbc cd2 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=16

* Drive bit 2's switches
xi2n n2 c2 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xi2p n2 c2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4
xj2n p2 n2 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xj2p p2 n2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4

* Sink bit 3
xs3a d3 vbn s3a vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=32
xs3b s3a vbn s3b vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=32
xs3c s3b vbn s3c vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=32
xs3d s3c vbn s3d vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=32
xs3e s3d vbn s3e vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=32
xs3f s3e vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=192

* Steer bit 3 through its switches and cascodes
xw3o co3 p3 d3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=32
xw3d cd3 n3 d3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=32
xk3o out vbc co3 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=32
xk3d vdd vbc cd3 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=32

* Drive bit 3's switches
xi3n n3 c3 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xi3p n3 c3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4
xj3n p3 n3 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=4
xj3p p3 n3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=4

* Sink bit 4
xs4a d4 vbn s4a vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=64
xs4b s4a vbn s4b vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=64
xs4c s4b vbn s4c vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=64
xs4d s4c vbn s4d vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=64
xs4e s4d vbn s4e vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=64
xs4f s4e vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=384

* Steer bit 4 through its switches and cascodes
xw4o co4 p4 d4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=64
xw4d cd4 n4 d4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=64
xk4o out vbc co4 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=64
xk4d vdd vbc cd4 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=64

* Drive bit 4's switches
xi4n n4 c4 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=16
xi4p n4 c4 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=16
xj4n p4 n4 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=16
xj4p p4 n4 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=16

* Sink bit 5
xs5a d5 vbn s5a vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=128
xs5b s5a vbn s5b vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=128
xs5c s5b vbn s5c vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=128
xs5d s5c vbn s5d vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=128
xs5e s5d vbn s5e vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=128
xs5f s5e vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u m=768

* Steer bit 5 through its switches and cascodes
xw5o co5 p5 d5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=128
xw5d cd5 n5 d5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=128
xk5o out vbc co5 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=128
xk5d vdd vbc cd5 vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u m=128

* Drive bit 5's switches
xi5n n5 c5 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=16
xi5p n5 c5 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=16
xj5n p5 n5 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u m=16
xj5p p5 n5 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=16

.ends pvs_dac
