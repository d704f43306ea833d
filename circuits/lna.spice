.subckt lna vdd vss en rf_in ib_lna vbn rf_tail
* Operating points in the comments are at tt, 1.8 V and 27 C unless a corner is named.

* ENABLE DRIVERS
xbuf1n en_b1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the en pin
xbuf1p en_b1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5x the NMOS for a balanced edge
xbuf2n en_1 en_b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of 4
xbuf2p en_1 en_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvbn en_b en_1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives 496 um of PMOS switch gates, 170 ps fall from 90 to 10 %
xdrvbp en_b en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdrvdn en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives 208 um of NMOS switch gates, 90 ps after en_b
xdrvdp en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CS GATE AND CASCODE BIAS
* ib_lna enters at the cascode gate, so the bias block's mirror keeps 0.42 V of headroom at ss
xrshift ib_lna bias_gate vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 7.9 kohm, 54 uA puts the cascode gate 0.43 V above the CS gate
xmbias_cascode bias_gate ib_lna bias_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one cascode finger, same 27 uA/um
xmbias_switch bias_mid vdd bias_foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the CS switch, always on
xmbias_diode bias_foot bias_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ half a CS unit at 54 uA with nearly the CS Vds, so the CS carries 72 x 54 uA
xmcas_decap vss ib_lna vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3 pF gate cap, holds the cascode gate while the cascode turns on
xrbias bias_gate gate vss sky130_fd_pr__res_high_po w=0.35 l=0.5 $ 1.5 kohm, about 0.1 dB of NF, short enough that the gate bias recovers in about 20 ns

* ENABLE CHARGE COMPENSATION
* Each switch-on takes a fixed channel and overlap charge from a bias node that is held only by a
* high impedance. These caps return that charge from the enable edge, so the held voltages stay put.
* They were fitted together over tt, ss, ff and the ss and ff corners at the other supply, because the
* gate and the follower gate share each kick through cfb and cfollower.
xckick_gate gate en_b sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ 16 fF x vdd cancels the CS drain overlap step
xckick_cascode ib_lna en_d sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19 $ 22 fF x vdd supplies the cascode channel charge
xckick_follower follower_gate en_b sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58 $ 15 fF x vdd cancels the follower drain step through its Cgd
xckick_vbn vbn en_b sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86 $ 32 fF x vdd cancels the sink overlap step on vbn
xckick_share share_gate en_b sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86 $ 32 fF x vdd cancels the load_top step through the share gates, which took 23 mV off out at tt without it

* INPUT
xcin gate rf_in sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF DC block, 16 ohm at 2.41 GHz, bottom plate on rf_in
cw_cin_plate rf_in vss 41f $ bottom plate of cin, about 1 % of it
cw_gate gate vss 10f

* CS STAGE
* Stages are m= copies of one unit, and the hold replica uses the same units, because the corner
* models shift the threshold by the total width of an instance and a wider copy would not track.
xmcs cs_drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 m=36 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 432 um, 4.0 mA, gm/ID 16 at 9.3 uA/um, gm 65 mS, Vds 0.31 V over 0.11 V Vdsat
xmcs_switch cascode_source en_d cs_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=36 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 144 um, 23 mV (29 mV at ss), above the CS so it does not degenerate it
xmcascode out ib_lna cascode_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 m=36 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 144 um, 28 uA/um, Vds 0.71 V, at ss 0.44 V over 0.13 V Vdsat, and 0.42 V over 0.19 V at ss, 1.62 V and 85 C
xrload0 load_top out vss sky130_fd_pr__res_high_po w=5.73 l=17.5 $ 4 x 1.06 kohm, 266 ohm, 2.7 mA and 0.72 V drop, 0.12 mA per um of width
xrload1 load_top out vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrload2 load_top out vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrload3 load_top out vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xmload_switch load_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 m=36 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 432 um, 26 mV (33 mV at ss), wide because every mV here comes off the cascode at ss
cw_out out vss 10f

* LOAD CURRENT SHARE
* A PMOS source in parallel with the load carries a third of the CS current, so the load drop
* leaves the cascode 0.23 V over Vdsat at ss, 1.62 V and 85 C with a slightly larger load. Its
* source is on load_top, so the load switch also turns it off in power-down.
xmshare out share_gate load_top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 m=36 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 108 um, 1.32 mA, Vsd 0.72 V over 0.30 V Vdsat, l=0.25 for less gds than l=0.15 at the same drain area
xmshare_feed share_diode vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one vbn unit, 50 uA, fixed over the corners
xmshare_diode share_diode share_diode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ one share unit, each share unit carries 37 uA at its lower Vsd
xrshare_gate share_diode share_gate vss sky130_fd_pr__res_high_po w=0.35 l=2 $ 3 kohm
xcshare_gate share_gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, without this low-pass the gain is 0.25 dB lower and NF 0.1 dB higher

* FEEDBACK FOLLOWER
* The follower gate is AC-coupled from out and biased from ib_lna, so the load drop no longer has to
* leave room for the follower and the sink under it.
xcfollower follower_gate out sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.7 pF, 14 times the follower input
cw_cfollower_plate out vss 7f $ bottom plate of cfollower
xrfollower follower_gate ib_lna vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 7.9 kohm, corner at 29 MHz keeps the low-frequency unity crossing above 60 deg of margin at ss
cw_follower_gate follower_gate vss 5f
xmfollower follower_drain follower_gate fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 m=8 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 48 um, 0.77 mA, 16 uA/um, VGS 0.70 V (0.80 V at ss), half the width of a follower at 8 uA/um for less load on out
xmfollower_switch follower_drain en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 m=8 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 64 um, 37 mV
xmsink sink_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 vbn units as m= copies so the hold sink tracks, 0.77 mA, at ss 0.38 V over 0.20 V Vdsat
xmsink_switch fb en_d sink_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=8 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 64 um, 12 mV
cw_fb fb vss 10f

* FEEDBACK NETWORK
xcfb fb_mid fb sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, 21 ohm at 2.41 GHz, also sets the gate recovery time with cin
cw_cfb_plate fb vss 32f $ bottom plate of cfb
xrfb fb_mid gate vss sky130_fd_pr__res_high_po w=5.73 l=0.9 $ 124 ohm, input 48 to 56 ohm over the corners, kept low because it also lifts the gate swing over rf_in

* OUTPUT COUPLING
xc2 rf_tail out sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF against about 0.13 pF of tail gates, 0.93 of out reaches rf_tail
cw_c2_plate out vss 21f $ bottom plate of c2

* HOLD REPLICA
* A 1/36 copy of the CS stage with its load share and a 1/8 copy of the follower, always on
xmhold_cs hold_cs_drain bias_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ one CS unit, 0.10 mA
xmhold_cs_switch hold_cascode_source vdd hold_cs_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one switch unit, always on
xmhold_cascode hold_out ib_lna hold_cascode_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one cascode unit
xrhold0 hold_top hold_load1 vss sky130_fd_pr__res_high_po w=5.73 l=17.5 $ 9 load units in series, 36 x the load
xrhold1 hold_load1 hold_load2 vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrhold2 hold_load2 hold_load3 vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrhold3 hold_load3 hold_load4 vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrhold4 hold_load4 hold_load5 vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrhold5 hold_load5 hold_load6 vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrhold6 hold_load6 hold_load7 vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrhold7 hold_load7 hold_load8 vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xrhold8 hold_load8 hold_out vss sky130_fd_pr__res_high_po w=5.73 l=17.5
xmhold_load_switch hold_top vss vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ one load switch unit, always on
xmhold_share hold_out share_gate hold_top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ one share unit
xmhold_follower hold_follower_drain ib_lna hold_fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ one follower unit, 0.10 mA, gate on ib_lna like the follower gate
xmhold_follower_switch hold_follower_drain vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one switch unit, always on
xmhold_sink hold_sink_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two vbn units
xmhold_sink_switch hold_fb vdd hold_sink_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one switch unit, always on

* HOLD SWITCHES
* Closed in power-down, they carry only leakage. out is the LNA-side plate of c2, and fb drives cfb.
xmhold_out_n out en_b hold_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ out sits near 0.9 V, so a transmission gate
xmhold_out_p out en_d hold_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhold_fb fb en_b hold_fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fb sits near 0.4 V

.ends lna
