.subckt trim_dac vdd vss vbp_dac trim0 trim1 trim2 trim3 trim4 trim5 vtrim

* CODE INVERTERS
* static pins, minimum devices
xinvp0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xinvn0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xinvp1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xinvn1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xinvp2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xinvn2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xinvp3 trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xinvn3 trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xinvp4 trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xinvn4 trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xinvp5 trim5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xinvn5 trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* BIT CELLS
* Every bit repeats one unit: a regular-Vt switch of w=2 l=0.35 at the source, about
* 5 mV at 1.25 uA and matched by held-on switches in the bias master and I0, and an lvt
* source of w=2 l=4 at gm/ID 5.2 to 6.9 over the corners (our own sweeps).
* Keep the switch at l=0.35, because l=0.15 leaks about 0.2 uA over all bits at ff, 85 C.
* The kit scales its corner threshold shift with total width, which makes the narrow
* bits weaker at ss and stronger at ff. The w=2 l=4 unit holds that to 0.06 LSB of
* DNL, against 0.15 LSB with w=1 l=2.

* bit 0, 1 unit
xsw0 src0 trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcs0 i_dac vbp_dac src0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* bit 1, 2 units
xsw1 src1 trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xcs1 i_dac vbp_dac src1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* bit 2, 4 units
xsw2 src2 trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
xcs2 i_dac vbp_dac src2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74

* bit 3, 8 units
xsw3 src3 trim3_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
xcs3 i_dac vbp_dac src3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9

* bit 4, 16 units
xsw4 src4 trim4_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xcs4 i_dac vbp_dac src4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22

* bit 5, 32 units
xsw5 src5 trim5_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.35 nf=32 ad=9.28 as=9.86 pd=9.28 ps=13.86
xcs5 i_dac vbp_dac src5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=32 ad=9.28 as=9.86 pd=9.28 ps=13.86

* VTRIM
* about 16 kohm, 1.25 V at code 63, 20 mV per code
xrtrim i_dac vss vss sky130_fd_pr__res_high_po w=0.35 l=16
* about 10 kohm and 10 pF, a pole near 0.6 MHz. The trim wells couple about 2 pF of varactor from
* the bank gates to vtrim, and with 1.3 pF here the enable kick held vtrim 3 to 4 mV high for
* 30 ns, 0.13 % of LO at tt (design notes, settling within 20 ns of enable). The larger capacitor
* keeps it within 0.8 mV and holds vtrim stiff at the IF.
xrfilter i_dac vtrim vss sky130_fd_pr__res_high_po w=0.35 l=10
xcfilter vtrim vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ESTIMATED WIRING
cw_i_dac i_dac vss 15f
cw_vbp_dac vbp_dac vss 15f

.ends trim_dac
