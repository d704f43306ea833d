.subckt lna vdd vss en rf_in ib_lna vbn rf_tail
* Operating points in the comments are at tt, 1.8 V and 27 C unless a corner is named.

* ENABLE DRIVERS
xbuf1n en_b1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the en pin
xbuf1p en_b1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5x the NMOS for a balanced edge
xbuf2n en_1 en_b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of 4
xbuf2p en_1 en_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrvbn en_b en_1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives 320 um of PMOS switch gates, 60 ps edge
xdrvbp en_b en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdrvdn en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives 192 um of NMOS switch gates, 50 ps after en_b
xdrvdp en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CS GATE AND CASCODE BIAS
* ib_lna enters at the cascode gate, so the bias block's mirror keeps 0.44 V of headroom at ss
xrshift ib_lna bias_gate vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 6.9 kohm, 50 uA puts the cascode gate 0.35 V above the CS gate
xmbias_cascode bias_gate ib_lna bias_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one cascode finger, same 25 uA/um
xmbias_switch bias_mid vdd bias_foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the CS switch, always on
xmbias_diode bias_foot bias_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one CS finger at 50 uA with nearly the CS Vds, so the CS carries 64 x 50 uA
xmcas_decap vss ib_lna vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3 pF gate cap, holds the cascode gate while the cascode turns on
xrbias bias_gate gate vss sky130_fd_pr__res_high_po w=0.35 l=5 $ 5.9 kohm, about 0.04 dB of NF, the gate bias recovers with a 190 ns time constant at ff

* ENABLE CHARGE COMPENSATION
* Each switch-on takes a fixed channel and overlap charge from a bias node that is held only by a
* high impedance. These caps return that charge from the enable edge, so the held voltages stay put.
* They were sized at tt and checked at ss and ff.
xckick_gate gate en_b sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF x vdd cancels the CS drain overlap step
xckick_cascode ib_lna en_d sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22 fF x vdd supplies the cascode channel charge
xckick_vbn vbn en_b sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF x vdd cancels the sink overlap step on vbn

* INPUT
xcin gate rf_in sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF DC block, 16 ohm at 2.41 GHz, bottom plate on rf_in
cw_cin_plate rf_in vss 41f $ bottom plate of cin, about 1 % of it
cw_gate gate vss 10f

* CS STAGE
* Stages are m= copies of one unit, and the hold replica uses the same units, because the corner
* models shift the threshold by the total width of an instance and a wider copy would not track.
xmcs cs_drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 m=32 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 192 um, 3.3 mA, gm/ID 13 at 17 uA/um, gm 43 mS, Vds 0.29 V over 0.14 V Vdsat
xmcs_switch cascode_source en_d cs_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=32 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 128 um, 7 ohm, 23 mV (30 mV at ss), above the CS so it does not degenerate it
xmcascode out ib_lna cascode_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 m=32 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 128 um, gm/ID 11 at 26 uA/um, Vds 0.86 V (0.59 V at ss) over 0.15 V
xrload_upper0 load_top load_tap vss sky130_fd_pr__res_high_po w=5.73 l=8.8 $ 4 x 572 ohm
xrload_upper1 load_top load_tap vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrload_upper2 load_top load_tap vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrload_upper3 load_top load_tap vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrload_lower0 load_tap out vss sky130_fd_pr__res_high_po w=5.73 l=1 $ 4 x 130 ohm, 175 ohm in all, 0.58 V drop, the tap lifts the follower gate by 0.11 V
xrload_lower1 load_tap out vss sky130_fd_pr__res_high_po w=5.73 l=1
xrload_lower2 load_tap out vss sky130_fd_pr__res_high_po w=5.73 l=1
xrload_lower3 load_tap out vss sky130_fd_pr__res_high_po w=5.73 l=1
xmload_switch load_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 m=32 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 256 um, 12 ohm, 39 mV (52 mV at ss)
cw_out out vss 10f

* FEEDBACK FOLLOWER
xmfollower follower_drain load_tap fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 m=16 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 96 um, 0.79 mA, gm/ID 17 at 8 uA/um, VGS 0.69 V (0.74 V at ss)
xmfollower_switch follower_drain en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 um, 37 mV
xmsink sink_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 16 vbn units, 0.79 mA, Vds 0.58 V, at ss 0.27 V over 0.20 V Vdsat, the tightest margin
xmsink_switch fb en_d sink_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 um, 17 mV
cw_fb fb vss 10f

* FEEDBACK NETWORK
xcfb fb_mid fb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 13 ohm at 2.41 GHz, large so a gate charge step moves fb by only dQ/cfb
cw_cfb_plate fb vss 50f $ bottom plate of cfb
xrfb fb_mid gate vss sky130_fd_pr__res_high_po w=5.73 l=2.5 $ 215 ohm over 1 + 3.3 of gain from gate to fb gives the 50 ohm input

* OUTPUT COUPLING
xc2 rf_tail out sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF against about 0.13 pF of tail gates, 0.94 of out reaches rf_tail
cw_c2_plate out vss 21f $ bottom plate of c2

* HOLD REPLICA
* A 1/32 copy of the CS stage and a 1/16 copy of the follower, always on
xmhold_cs hold_cs_drain bias_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ one CS unit, 0.10 mA
xmhold_cs_switch hold_cascode_source vdd hold_cs_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one switch unit, always on
xmhold_cascode hold_out ib_lna hold_cascode_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one cascode unit
xrhold_upper0 hold_top hold_upper1 vss sky130_fd_pr__res_high_po w=5.73 l=8.8 $ 8 upper units in series, 32 x the load
xrhold_upper1 hold_upper1 hold_upper2 vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrhold_upper2 hold_upper2 hold_upper3 vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrhold_upper3 hold_upper3 hold_upper4 vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrhold_upper4 hold_upper4 hold_upper5 vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrhold_upper5 hold_upper5 hold_upper6 vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrhold_upper6 hold_upper6 hold_upper7 vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrhold_upper7 hold_upper7 hold_tap vss sky130_fd_pr__res_high_po w=5.73 l=8.8
xrhold_lower0 hold_tap hold_lower1 vss sky130_fd_pr__res_high_po w=5.73 l=1 $ 8 lower units in series
xrhold_lower1 hold_lower1 hold_lower2 vss sky130_fd_pr__res_high_po w=5.73 l=1
xrhold_lower2 hold_lower2 hold_lower3 vss sky130_fd_pr__res_high_po w=5.73 l=1
xrhold_lower3 hold_lower3 hold_lower4 vss sky130_fd_pr__res_high_po w=5.73 l=1
xrhold_lower4 hold_lower4 hold_lower5 vss sky130_fd_pr__res_high_po w=5.73 l=1
xrhold_lower5 hold_lower5 hold_lower6 vss sky130_fd_pr__res_high_po w=5.73 l=1
xrhold_lower6 hold_lower6 hold_lower7 vss sky130_fd_pr__res_high_po w=5.73 l=1
xrhold_lower7 hold_lower7 hold_out vss sky130_fd_pr__res_high_po w=5.73 l=1
xmhold_load_switch hold_top vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one load switch unit, always on
xmhold_follower hold_follower_drain hold_tap hold_fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ one follower unit, 50 uA
xmhold_follower_switch hold_follower_drain vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one switch unit, always on
xmhold_sink hold_sink_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one vbn unit
xmhold_sink_switch hold_fb vdd hold_sink_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one switch unit, always on

* HOLD SWITCHES
* Closed in power-down, they carry only leakage. out is the LNA-side plate of c2, and fb drives cfb.
xmhold_out_n out en_b hold_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ out sits near 1.2 V, so a transmission gate
xmhold_out_p out en_d hold_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhold_fb fb en_b hold_fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fb sits near 0.6 V

.ends lna
