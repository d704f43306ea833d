.subckt qvco_core vdd vss en rf_tail vtune vtrim vbp_load vb_trim1 vb_trim2 vb_trim3 vb_tune if_ip if_in if_qp if_qn

* ENABLE
xinvp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ drives both headers, about 0.8 pF
xinvn en_n en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* SETTLING ONE-SHOT
* bypass is high from the en edge until dly crosses the NOR's threshold, 6 ns (ff) to 10 ns (ss)
* later, and shorts every bank gate to its ladder tap while the amplitude builds
xrdly en dly vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 24 kohm
xcdly dly vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF
xnorp1 nor_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorp2 pulse dly nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn1 pulse en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnorn2 pulse dly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufp1 bypass_n pulse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn1 bypass_n pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 bypass bypass_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 bypass bypass_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CELL I
xhead_i rail_i en_n vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=9.28 ps=26.82 $ cuts the drain current in power-down so that the sources can be held. 22 mV at tt, wide because at 1.62 V its drop comes off the tail's Vds
xrl_ip rail_i lo_ip vss sky130_fd_pr__res_high_po w=1.41 l=1.6 $ about 600 ohm, sets the drain common mode. Each drain swings 0.52 V peak to peak at tt
xrl_in rail_i lo_in vss sky130_fd_pr__res_high_po w=1.41 l=1.6
xml_ip lo_ip load_ip rail_i rail_i sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74 $ a weak shunt whose gate carries the coupling
xml_in lo_in load_in rail_i rail_i sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xm1_i lo_ip lo_in if_ip vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9 $ half the tail current each, on average
xm2_i lo_in lo_ip if_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9
xs1_i if_ip lo_ip tail_i vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74 $ each switch on its own side, driven by its own drain. Regular threshold, so it is off for a quarter of each cycle at every corner, where an lvt switch never turns off at ff
xs2_i if_in lo_in tail_i vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xmt_i tail_i rf_tail foot_i vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.97 pd=5.8 ps=11.4 $ the RF transconductor, 1.04 mA at tt. Its drain sits well below the reference diode's, so the l=0.15 device carries less than the 10:1 copy
xmen_i foot_i en vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=18.27 pd=5.8 ps=18.96 $ its resistance degenerates the tail and its drop sets the tail current through DIBL, so four times the width that switching needs (design notes, core headroom)
xct_i if_ip if_in sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF. The MOSCap banks give most of the timing capacitance
xhold_ip if_ip en_n hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closed in power-down, so en moves no charge through the bank capacitors
xhold_in if_in en_n hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CELL Q
xhead_q rail_q en_n vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=9.28 ps=26.82
xrl_qp rail_q lo_qp vss sky130_fd_pr__res_high_po w=1.41 l=1.6
xrl_qn rail_q lo_qn vss sky130_fd_pr__res_high_po w=1.41 l=1.6
xml_qp lo_qp load_qp rail_q rail_q sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xml_qn lo_qn load_qn rail_q rail_q sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xm1_q lo_qp lo_qn if_qp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9
xm2_q lo_qn lo_qp if_qn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9
xs1_q if_qp lo_qp tail_q vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xs2_q if_qn lo_qn tail_q vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=1.16 ps=6.74
xmt_q tail_q rf_tail foot_q vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.97 pd=5.8 ps=11.4
xmen_q foot_q en vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=18.27 pd=5.8 ps=18.96
xct_q if_qp if_qn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhold_qp if_qp en_n hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_qn if_qn en_n hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* QUADRATURE COUPLING
* cell Q drives the loads of cell I directly, cell I drives those of cell Q crossed.
* 100 fF with about 4 kohm puts the high-pass corner near 400 MHz, so the IF does
* not couple and the coupling leads by about 9 degrees at the LO
xcc_ip lo_qp load_ip sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc_in lo_qn load_in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc_qp lo_in load_qp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc_qn lo_ip load_qn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrc_ip load_ip vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4
xrc_in load_in vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4
xrc_qp load_qp vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4
xrc_qn load_qn vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4

* MOSCAP BANKS
* Each source carries three trim sub-banks and one tuning bank of cap_var_lvt, AC-coupled by a
* MIM and biased through a long res_high_po. The trim gate biases are 0.3 V apart, which spreads
* the C-V step over the vtrim span and keeps the trim steps even. The tuning bank sits on the top
* bias, which centres its step at vtune 0.9 V. Units stay at w=16 l=0.5 or smaller, because
* the gate and well resistance of a wider varactor spoils its Q. The tuning bank has four units
* and trim3 three: with three tuning units the LO at ss, 1.62 V, 85 C reached only 1.3 % above
* 2.41 GHz, and a fourth tuning unit with four in trim3 left code 63 at ss below 2.41 GHz
* (design notes, tuning reach).
* About 64 kohm against 0.8 pF gives 2 pi 40 MHz R C of 13 at tt and 10.3 at ff, where both are
* lowest, so the banks do not load the IF. The gates relax through it in 70 to 130 ns, so a
* switch beside each resistor ties the gate to its tap during the one-shot. The switches are
* small because a strong one loads the cell at the LO and kicks the tap when it opens (design
* notes, bank bypass). trim1 sits near 0.5 V and takes an NMOS, trim3 and tune near 1.1 to 1.3 V
* take a PMOS with its well on the tap, and trim2, 0.74 to 0.88 V, needs both.

* if_ip
xca_trim1_ip if_ip trim1_ip sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim1_ip_0 trim1_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_ip_1 trim1_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_ip_2 trim1_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_ip_3 trim1_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim1_ip trim1_ip vb_trim1 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim1_ip trim1_ip bypass vb_trim1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca_trim2_ip if_ip trim2_ip sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim2_ip_0 trim2_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_ip_1 trim2_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_ip_2 trim2_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_ip_3 trim2_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim2_ip trim2_ip vb_trim2 vss sky130_fd_pr__res_high_po w=0.35 l=64
xbyn_trim2_ip trim2_ip bypass vb_trim2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp_trim2_ip trim2_ip bypass_n vb_trim2 vb_trim2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca_trim3_ip if_ip trim3_ip sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim3_ip_0 trim3_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_ip_1 trim3_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_ip_2 trim3_ip wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim3_ip trim3_ip vb_trim3 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim3_ip trim3_ip bypass_n vb_trim3 vb_trim3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_tune_ip if_ip tune_ip sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_tune_ip_0 tune_ip wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_ip_1 tune_ip wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_ip_2 tune_ip wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_ip_3 tune_ip wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xrb_tune_ip tune_ip vb_tune vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_tune_ip tune_ip bypass_n vb_tune vb_tune sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* if_in
xca_trim1_in if_in trim1_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim1_in_0 trim1_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_in_1 trim1_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_in_2 trim1_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_in_3 trim1_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim1_in trim1_in vb_trim1 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim1_in trim1_in bypass vb_trim1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca_trim2_in if_in trim2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim2_in_0 trim2_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_in_1 trim2_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_in_2 trim2_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_in_3 trim2_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim2_in trim2_in vb_trim2 vss sky130_fd_pr__res_high_po w=0.35 l=64
xbyn_trim2_in trim2_in bypass vb_trim2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp_trim2_in trim2_in bypass_n vb_trim2 vb_trim2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca_trim3_in if_in trim3_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim3_in_0 trim3_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_in_1 trim3_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_in_2 trim3_in wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim3_in trim3_in vb_trim3 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim3_in trim3_in bypass_n vb_trim3 vb_trim3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_tune_in if_in tune_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_tune_in_0 tune_in wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_in_1 tune_in wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_in_2 tune_in wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_in_3 tune_in wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xrb_tune_in tune_in vb_tune vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_tune_in tune_in bypass_n vb_tune vb_tune sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* if_qp
xca_trim1_qp if_qp trim1_qp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim1_qp_0 trim1_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_qp_1 trim1_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_qp_2 trim1_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_qp_3 trim1_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim1_qp trim1_qp vb_trim1 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim1_qp trim1_qp bypass vb_trim1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca_trim2_qp if_qp trim2_qp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim2_qp_0 trim2_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_qp_1 trim2_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_qp_2 trim2_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_qp_3 trim2_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim2_qp trim2_qp vb_trim2 vss sky130_fd_pr__res_high_po w=0.35 l=64
xbyn_trim2_qp trim2_qp bypass vb_trim2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp_trim2_qp trim2_qp bypass_n vb_trim2 vb_trim2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca_trim3_qp if_qp trim3_qp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim3_qp_0 trim3_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_qp_1 trim3_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_qp_2 trim3_qp wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim3_qp trim3_qp vb_trim3 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim3_qp trim3_qp bypass_n vb_trim3 vb_trim3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_tune_qp if_qp tune_qp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_tune_qp_0 tune_qp wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_qp_1 tune_qp wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_qp_2 tune_qp wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_qp_3 tune_qp wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xrb_tune_qp tune_qp vb_tune vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_tune_qp tune_qp bypass_n vb_tune vb_tune sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* if_qn
xca_trim1_qn if_qn trim1_qn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim1_qn_0 trim1_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_qn_1 trim1_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_qn_2 trim1_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim1_qn_3 trim1_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim1_qn trim1_qn vb_trim1 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim1_qn trim1_qn bypass vb_trim1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca_trim2_qn if_qn trim2_qn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim2_qn_0 trim2_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_qn_1 trim2_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_qn_2 trim2_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim2_qn_3 trim2_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim2_qn trim2_qn vb_trim2 vss sky130_fd_pr__res_high_po w=0.35 l=64
xbyn_trim2_qn trim2_qn bypass vb_trim2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp_trim2_qn trim2_qn bypass_n vb_trim2 vb_trim2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca_trim3_qn if_qn trim3_qn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_trim3_qn_0 trim3_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_qn_1 trim3_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xcv_trim3_qn_2 trim3_qn wtrim vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
xrb_trim3_qn trim3_qn vb_trim3 vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_trim3_qn trim3_qn bypass_n vb_trim3 vb_trim3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_tune_qn if_qn tune_qn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv_tune_qn_0 tune_qn wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_qn_1 tune_qn wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_qn_2 tune_qn wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xcv_tune_qn_3 tune_qn wtune vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
xrb_tune_qn tune_qn vb_tune vss sky130_fd_pr__res_high_po w=0.35 l=64
xby_tune_qn tune_qn bypass_n vb_tune vb_tune sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONTROL WELLS
xrwell_tune vtune wtune vss sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5 kohm of isolation
xrwell_trim vtrim wtrim vss sky130_fd_pr__res_high_po w=0.35 l=5

* HOLD REPLICA
* A small copy of a half cell without a foot, always on. Its load is set where the running sources
* sit, not at RL's ratio, because hold must sit where they run
xrep_head rep_rail vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_load rep_rail rep_drain vss sky130_fd_pr__res_high_po w=0.35 l=1.65 $ shorter costs IF purity at tt, longer the function figure at ss (design notes, core headroom)
xrep_pair rep_drain rep_drain hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_switch hold rep_drain rep_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_source rep_tail rf_tail vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends qvco_core
