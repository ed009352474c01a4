* Pohvim bias generator

.subckt pvs_bias iref vdd vss vbn vbc vbp

* Mirror iref into vbn and vbc
* Five units at 4.8u carry the 51 uA that reaches iref: the 50 uA reference and about 1 uA more
* through the bench's 1 Mohm from vdd to the 1.63 V input, which makes iref follow vdd by about
* 0.5 %. Each stays near the unit's 2 uA/um (VGS 0.81 V, gm/ID 9.3, vdsat 0.19 V).
* The 16 kohm string lifts vbc 0.57 to 0.69 V above vbn, so that the cascoded sinks' drains sit
* near 0.5 V. The npn across it clamps that drop when hot. At Nx = 10 its VBE sits 60 mV below
* one finger's.
xrin iref clamp vss rppd w=1u l=4u
xrfeed clamp vbc vss rppd w=1u l=10u
xrcas vbc vbi vss rppd w=1u l=20u
xrtap vbi vbn vss rppd w=1u l=42u

* Clamp the drop
* The collector sits on a tap of the input feed rather than on vbc, because a diode-connected
* npn would sit at a VCE equal to the drop, 0.56 V at ff and -40 C. The 2.7 kohm below the tap
* adds about 0.1 V to it. With the collector on the iref pin itself, the operating point of the
* qaf bench's state at ff, 27 C hit a singular matrix during gmin stepping.
xqclamp clamp vbc vbn vss npn13G2 Nx=10

* Cascode the reference sink
* The cascode takes its gate from the tap two thirds of the way up the string and runs 40 units
* wide (0.27 uA/um). Its vdsat falls to about 0.17 V, and the reference drain stays near the
* 0.5 V of the tail drains, so it keeps 0.13 V out of triode with ff MOS at 85 C.
xmcin vbn vbi zin vss sg13_hv_nmos w=4.8u l=1u ng=1 m=40 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmsin zin vbn vss vss sg13_hv_nmos w=4.8u l=1u ng=1 m=5 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Note that the base networks' sign sinks keep only 61 mV above vdsat at ss MOS, 85 C and vddd
* 1.08 V. Their drain is the source of a steering device driven from vddd, and vbn sets their
* vdsat, so neither vbc nor the string here can lift them.

* Decouple the bias gates
* About 1 pF each (25 um square) holds the shared gates against the code and sign steps that
* couple in through the sinks' and cascodes' Cgd
xcbn vbn vss cap_cmim w=25u l=25u
xcbc vbc vss cap_cmim w=25u l=25u

* Set the pmos mirror reference
* Two cascoded units (20 uA) into hv pmos at 1 uA/um, long enough for a 2 % mirror
xmsp zp vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=2 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmcp vpg vbc zp vss sg13_hv_nmos w=5u l=1u ng=1 m=2 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmpd vpg vpg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=2 ad=3.4p as=3.4p pd=21u ps=21u

* Feed the replicas
* 50 uA into the replica node (40 uA for the npn, 10 uA for the level shift) and 50 uA for the VBE leg
xmpa rep vpg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=5 ad=3.4p as=3.4p pd=21u ps=21u
xmpb vbe vpg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=5 ad=3.4p as=3.4p pd=21u ps=21u

* Replicate the pair device
* Nx = 1 at 40 uA runs at 1/5.5 of the pair's 219 uA per Nx to save power. The 44 mV lower VBE
* is PTAT and is taken up by the tail level below.
xqrep rep rep tail vss npn13G2 Nx=1

* Set the tail level
* The divider adds half of a VBE (CTAT) to 5 kohm times the PTAT replica current, so the pair's
* tail node stays within 0.49 to 0.54 V instead of following the PTAT current.
xqbe vbe vbe vss vss npn13G2 Nx=1
xrup vbe tail vss rppd w=1u l=39u
xrdn tail vss vss rppd w=1u l=39u

* Replicate the level shift
* Six 10u/0.5u hv pmos at 10 uA match the follower's 0.17 uA/um, so the two VSG cancel
xmls lsg lsg rep rep sg13_hv_pmos w=10u l=0.5u ng=1 m=6 ad=3.4p as=3.4p pd=21u ps=21u
xmlsn lsg vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Drive vbp with a follower
* 250 uA at 0.17 uA/um (weak inversion) gives about 4 mS, so the four pair base currents move
* vbp by under 7 mV at every corner
xmpf vbp vpg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=25 ad=3.4p as=3.4p pd=21u ps=21u
xmfo vss lsg vbp vbp sg13_hv_pmos w=10u l=0.5u ng=1 m=150 ad=3.4p as=3.4p pd=21u ps=21u

.ends pvs_bias
