.subckt relax_cell vdd vss en rf_tail outp outn srcp srcn gatep gaten

* LOADS
* RL sets the drain common mode and about 0.55 V of differential swing at 0.9 mA
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.6
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.6
* about 40 uA each at vbp_load (5 uA/um, gm/ID 7.3 in the lvt l=0.35 table), a weak shunt
* whose gate carries the quadrature coupling
xmlp outp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xmln outn gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74

* PAIR
* lvt for headroom at ss. 0.45 mA each when balanced is 22 uA/um, gm/ID 12 and ft 35 GHz
* in the lvt l=0.15 table, so gm RL is about 3.5 for a fast start
xm1 outp outn srcp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9
xm2 outn outp srcn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9

* COMMUTATING SWITCHES
* each switch sits on its own side and is driven by its own drain, so the tail
* current crosses the timing capacitor while the opposite pair device conducts
xs1 srcp outp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9
xs2 srcn outn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.62 pd=2.32 ps=7.9

* TAIL
* 10:1 mirror of the tail reference diode and the RF transconductor. 0.9 mA is 18 uA/um,
* gm/ID 12 and ft 28 GHz in the nfet l=0.15 table, so gm is about 10 mS
xmt tail rf_tail foot vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.97 pd=5.8 ps=11.4
* enable switch, about 10 mV at 1 mA
xmen foot en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=2.9 ps=9.48

* ESTIMATED WIRING
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_srcp srcp vss 4f
cw_srcn srcn vss 4f
cw_tail tail vss 4f

.ends relax_cell
