.subckt bias vdd vss iref vbn ib_lna vbp_load vbp_dac rf_tail vb_trim1 vb_trim2 vb_trim3 vb_tune

* REFERENCE DIODE
* the vbn unit, 50 uA at about 0.87 V (tt), 0.89 V (ss), 0.84 V (ff)
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
* about 1.4 kohm, so the diode stays a plain diode and the mirror gates see a filtered copy
xrlink iref vbn vss sky130_fd_pr__res_high_po w=1.41 l=5
* about 1 pF, holds vbn when other blocks switch their mirror branches
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PMOS MASTER
* one vbn unit feeds the master diode, 50 uA
xmfeed vbp_dac vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
* held on, the same source drop per unit as a DAC bit switch
xsmaster smaster vss vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18
* 40 DAC units of 1.25 uA, gm/ID 5.2 to 6.9 and Vsg 0.65 to 0.91 V over the corners
* from our own sweeps
xmmaster vbp_dac vbp_dac smaster vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18

* TAIL REFERENCE
* 112 units = 140 uA, fixed. The trim acts on the MOSCaps, because the LO follows the tail
* current only weakly and a stronger dependence would let the RF on the tail pull it
xsbase sbase vss vdd vdd sky130_fd_pr__pfet_01v8 w=224 l=0.35 nf=112 ad=32.48 as=32.77 pd=32.48 ps=37.06
xmbase tail_ref vbp_dac sbase vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=4 nf=112 ad=32.48 as=32.77 pd=32.48 ps=37.06
* 1/10 of one core tail, about 0.9 V
xmtail tail_ref tail_ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
* C1, about 2 pF
xc1 tail_ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* TAIL SERVO
* rf_tail takes its DC from tail_ref through this transconductor instead of a resistor. Its output
* is two drains, and it senses rf_tail through a low-pass, so that it does not load the LNA at the
* RF (sensing rf_tail directly, its mirrors still passed about 1 mS at 2.41 GHz and took 0.5 dB of
* LNA gain). Its 1.2 mS on the 2.2 pF of C2 and the tail gates takes up the enable kick of the
* tail devices and the LNA's slow settling behind C2 within a few ns, which a 10 kohm resistor
* passed on for tens of ns (design notes, tail servo in place of R2). The output is the difference
* of the two drain currents, so the tail current sets no offset.
xsv_r rf_tail sv_sense vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, with the sensing gate a pole near 300 MHz
xsv_a sv_pa tail_ref sv_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ 50 uA each, weak inversion
xsv_b sv_pb sv_sense sv_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xsv_tail sv_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ two vbn units, 100 uA
xsv_pa sv_pa sv_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ mirror poles near 1 GHz
xsv_pao rf_tail sv_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsv_pb sv_pb sv_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsv_pbo sv_nb sv_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsv_nb sv_nb sv_nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xsv_nbo rf_tail sv_nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* LNA REFERENCE
* 42 units, 52.5 uA by ratio and about 54 uA at tt, into the LNA replica diode at 0.5 to 0.7 V
xmlna ib_lna vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=4 nf=42 ad=12.18 as=12.76 pd=12.18 ps=16.76

* PMOS LOAD BIAS
* 40 units = 50 uA into an NMOS diode, copied 1:4 into the load diode. The current comes
* from the PMOS side because a vbn fraction moves 20 % over the corners. l=4 keeps the
* copy within 2 % while its drain sits 0.2 to 0.8 V above the diode's.
xmldsrc ldsink vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=40 ad=11.6 as=12.2 pd=11.6 ps=16.2
xmlddio ldsink ldsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 nf=5 ad=4.35 as=4.35 pd=6.74 ps=6.74
xmldcpy vbp_load ldsink vss vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=20 ad=17.4 as=17.4 pd=26.96 ps=26.96
* 20 core load units as a diode at 200 uA. The rails and drains rise at enable and kick
* vbp_load through the load gates and the coupling capacitors: 5 units at 50 uA took
* 40 mV (tt) and 64 mV (ss) and 20 ns to recover, and moved the LO with them. Four times
* the gm recovers within 10 ns.
xmload vbp_load vbp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=20 ad=6.96 as=6.96 pd=14.96 ps=14.96
* about 2 pF to vdd
xcload vbp_load vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* MOSCAP BIAS
* 128 units = 160 uA down a res_high_po ladder on a weakly inverted lvt diode. The taps fall by
* 0.4 to 0.7 mV/K, which moves the banks toward less capacitance when hot and cancels part of
* the core's own drift. The three lower taps bias the trim sub-banks and the top one the tuning
* bank, which centres its C-V step near vtune 0.9 V. At 10 uA the upper taps sat behind 60 to
* 70 kohm, and the four bank gates on a tap then relaxed from the enable kick in 360 to 430 ns;
* at 160 uA the slowest takes about 100 ns (design notes, bias time constants).
* The ladder's source has its own PMOS diode, fed by a copy of the load bias's NMOS diode,
* because 128 units on vbp_dac added about 8 pF to it and the LNA, fed from vbp_dac, then
* settled in 39 ns at ss (lna_enable) instead of 10 ns.
xmladcpy vbp_lad ldsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 nf=5 ad=4.35 as=4.35 pd=6.74 ps=6.74
xmladdio vbp_lad vbp_lad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=40 ad=11.6 as=12.2 pd=11.6 ps=16.2
xmcap vb_tune vbp_lad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=4 nf=128 ad=37.12 as=37.7 pd=37.12 ps=41.7
xrlad4 vb_tune vb_trim3 vss sky130_fd_pr__res_high_po w=5.73 l=4.78 $ 0.05 V
xrlad3 vb_trim3 vb_trim2 vss sky130_fd_pr__res_high_po w=5.73 l=30.68 $ 0.3 V
xrlad2 vb_trim2 vb_trim1 vss sky130_fd_pr__res_high_po w=5.73 l=30.68 $ 0.3 V
xrlad1 vb_trim1 ladder_base vss sky130_fd_pr__res_high_po w=5.73 l=5.31 $ 0.06 V
xmlad ladder_base ladder_base vss vss sky130_fd_pr__nfet_01v8_lvt w=1280 l=1 nf=128 ad=185.6 as=187.05 pd=185.6 ps=197.05 $ 0.125 uA/um, weak inversion
* 0.8 pF on each tap, which holds it against what the gate resistors pass at the LO
xcladt1 vb_trim1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcladt2 vb_trim2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcladt3 vb_trim3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcladu vb_tune vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ESTIMATED WIRING
cw_vbn vbn vss 60f
cw_vbp_dac vbp_dac vss 15f
cw_tail_ref tail_ref vss 10f
cw_rf_tail rf_tail vss 20f
cw_ib_lna ib_lna vss 20f
cw_vbp_load vbp_load vss 30f
cw_vbp_lad vbp_lad vss 15f
cw_vb_trim1 vb_trim1 vss 20f
cw_vb_trim2 vb_trim2 vss 20f
cw_vb_trim3 vb_trim3 vss 20f
cw_vb_tune vb_tune vss 30f

.ends bias
