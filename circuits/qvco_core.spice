.include relax_cell.spice

.subckt qvco_core vdd vss en rf_tail vtune vbp_load vb_cap if_ip if_in if_qp if_qn

* CELLS
* the IF is taken across each timing capacitor, at the pair sources, because the
* capacitor current cancels most of the down-converted current at the drains
xi vdd vss en rf_tail lo_ip lo_in if_ip if_in load_ip load_in relax_cell
xq vdd vss en rf_tail lo_qp lo_qn if_qp if_qn load_qp load_qn relax_cell

* TIMING CAPACITORS
* about 265 fF, the dominant capacitance. The core alone gives 2.43 GHz with this size
* and 100 uA in the tail reference (tables/cell_frequency.csv), and the receiver 2.41 GHz at code 27
xcti if_ip if_in sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xctq if_qp if_qn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* QUADRATURE COUPLING
* cell Q drives the loads of cell I directly, cell I drives those of cell Q crossed.
* 100 fF with about 4 kohm puts the high-pass corner near 400 MHz, so the IF does
* not couple and the coupling leads by about 9 degrees at the LO
xcc1 lo_qp load_ip sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc2 lo_qn load_in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc3 lo_in load_qp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc4 lo_ip load_qn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrc1 load_ip vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4
xrc2 load_in vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4
xrc3 load_qp vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4
xrc4 load_qn vbp_load vss sky130_fd_pr__res_high_po w=0.35 l=4

* MOSCAP TUNING
* accumulation varactors with the gate AC-coupled to the sources and biased from vb_cap,
* and the n-well on vtune, so vtune rather than vdd sets their capacitance
xca1 if_ip cap_ip sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xca2 if_in cap_in sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xca3 if_qp cap_qp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xca4 if_qn cap_qn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcv1 cap_ip well vss sky130_fd_pr__cap_var_lvt w=10 l=1
xcv2 cap_in well vss sky130_fd_pr__cap_var_lvt w=10 l=1
xcv3 cap_qp well vss sky130_fd_pr__cap_var_lvt w=10 l=1
xcv4 cap_qn well vss sky130_fd_pr__cap_var_lvt w=10 l=1
* about 4 kohm, which keeps the bias time constant near 1 ns for a fast start
xrb1 cap_ip vb_cap vss sky130_fd_pr__res_high_po w=0.35 l=4
xrb2 cap_in vb_cap vss sky130_fd_pr__res_high_po w=0.35 l=4
xrb3 cap_qp vb_cap vss sky130_fd_pr__res_high_po w=0.35 l=4
xrb4 cap_qn vb_cap vss sky130_fd_pr__res_high_po w=0.35 l=4
* vtune isolation, about 5 kohm
xrw vtune well vss sky130_fd_pr__res_high_po w=0.35 l=5

* ESTIMATED WIRING
cw_load_ip load_ip vss 3f
cw_load_in load_in vss 3f
cw_load_qp load_qp vss 3f
cw_load_qn load_qn vss 3f
cw_well well vss 5f

.ends qvco_core
