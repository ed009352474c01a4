* Pohvim bench fixture

.subckt pvs_fixture rf_out_p rf_out_n vdd vss iref

* PTAT reference, 50 uA at 27 C
biref vdd iref i=50u*(temper+273.15)/300.15
riref vdd iref 1meg

* Output feeds, 5 nH chokes with 5 ohm
lfp vdd feed_p 5n
rfp feed_p rf_out_p 5 noisy=0
lfn vdd feed_n 5n
rfn feed_n rf_out_n 5 noisy=0

* Differential load, 50 ohm a side to a decoupled centre
* The centre damps the common-mode step that each state change brings.
rlp rf_out_p centre 50 noisy=0
rln rf_out_n centre 50 noisy=0
ccentre centre vss 100p

.ends pvs_fixture
