* Kenthal channel top level

.subckt kenthal_channel inp inn outp outn clk cal bypass refp refn
+ dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7
+ p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7
+ vdd vss

* buffer and its bias
* These come first so that a deck of the buffer alone draws the same mismatch sample.
xbias vbm vbx vdd vss bias
xbuffer holdp holdn outp outn vbm vbx off offb
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7
+ p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7
+ vdd vss buffer

* switch phases
xclock clk cal trk trkb vdd vss clock_buffer

* samplers
xswitchp inp holdp trk trkb vdd vss boot_switch
xswitchn inn holdn trk trkb vdd vss boot_switch

* hold capacitors, 660 fF each: 5 times the 130 fF buffer input, over 400 fF for kT/C
xholdp holdp vss cap_cmim w=21e-6 l=21e-6 m=1
xholdn holdn vss cap_cmim w=21e-6 l=21e-6 m=1

* feedthrough dummies: the main switch device (26u, 13 fingers), crossed and held off
xdummyp inp vss holdn vss sg13_lv_nmos w=26u l=0.13u ng=13 m=1
xdummyn inn vss holdp vss sg13_lv_nmos w=26u l=0.13u ng=13 m=1

* calibration path
xdac refp refn cal dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 dacp dacn vdd vss test_dac
xcal dacp dacn holdp holdn cal bypass vdd vss cal_switch
xbypass dacp dacn outp outn bypass off offb vdd vss bypass_mux

* wire loads of the long nets
xwirehp holdp vss cparasitic C=8f
xwirehn holdn vss cparasitic C=8f
xwiredp dacp vss cparasitic C=15f
xwiredn dacn vss cparasitic C=15f
xwireop outp vss cparasitic C=12f
xwireon outn vss cparasitic C=12f
xwiretrk trk vss cparasitic C=6f
xwiretrkb trkb vss cparasitic C=6f
xwirevbm vbm vss cparasitic C=10f
xwirevbx vbx vss cparasitic C=10f

.ends kenthal_channel
