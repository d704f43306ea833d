.subckt if_buffer vdd vss en in out vbn

* LO LOW-PASS
* about 15 kohm, so the timing node sees a light resistive load at the LO
xrin in lowpass vss sky130_fd_pr__res_high_po w=0.35 l=14
* about 50 fF. With the follower and its 1 pF load the buffer is 3 dB down at 126 MHz (tt)
* and 115 MHz (ss), loses 0.5 to 0.7 dB at 40 MHz and rejects the LO by 48 dB
xcin lowpass vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* FOLLOWER
* lvt with its body on its source, Vsg about 0.44 (tt), 0.61 (ss), 0.26 V (ff) at 0.3 mA
* from our own sweeps, so the source keeps 0.39 V at ss, 1.62 V, input 0.6 V
xmfollow vss lowpass out out sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54

* ENABLE
xinvp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xinvn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
* Put the switch between the source and out rather than at the follower drain. Out then
* falls toward the input in power-down instead of rising to vdd, and the enable edge kicks
* the low-pass node, and through xrin the core, by about 0.16 V instead of 1 V.
xmenable out en_n feed vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54

* SOURCE BIAS
* one vbn unit, 50 uA, kept flowing in power-down
xmref pgate vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
* 5 fingers of the source as a diode. At 50 uA pgate recovers from the enable edge fast
* enough for out to settle within 5 mV in 8 to 11 ns (15 to 27 ns with an 11 uA diode).
xmdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=11.74 ps=11.74
* 30 fingers, 0.3 mA, Vdsat about 0.15 V at ss from our own sweep. l=1 holds the
* ratio within about 8 % while the source runs at half the diode's Vsd.
xmsource feed pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28

* ESTIMATED WIRING
cw_in in vss 5f
cw_lowpass lowpass vss 3f
cw_out out vss 10f

.ends if_buffer
