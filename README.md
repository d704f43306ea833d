# ASTRIQ

ASTRIQ is an inductorless 2.41 GHz receiver front end for SKY130, delivered as a hard macro with production frequency trim. A 50 ohm RF input is amplified by a shunt-shunt feedback LNA and down-converted to a 40 MHz low IF by a quadrature RC relaxation VCO whose two cells are also single-balanced mixers. The LO is trimmed in production by a 6-bit PMOS current DAC and tuned in operation by MOSCaps. The macro runs from 1.62 to 1.98 V and -20 to 85 C.

The LO is trimmed on capacitance. The trim DAC makes vtrim, which sets three MOSCap trim sub-banks on each pair source, and the tail current is fixed. The core is drawn by `tools/core_layout.py`, and every receiver bench simulates its extracted netlist, with each MOSCap bank's parallel varactor units as one instance of the kit's device with m (design notes, simulation time). On the extracted core the trim reaches 2.41 GHz within 1 % at tt, ss and ff and vtune holds it over supply and temperature at all 12 points, and the LO settles within 20 ns of enable, although at tt and ff it is still falling at the end of the 100 ns start-up run, so the start-up figures and any earlier reading are relative to an LO that is not yet final. The conversion gain meets 12 dB at every supply and temperature extreme at -20 C and at tt and ss with 1.98 V and 85 C. It misses at 85 C with 1.62 V at tt, ss and ff (9.8 to 11.0 dB) and at ff with 1.98 V (11.5 dB), because both stages run at bias currents fixed from iref and lose gm hot, and the drawn core's cells switch softly at 2.41 GHz. Every open item, with its reason, is in `signoff/pending`.

```
                          vtune (10 kohm)
                               |
 rf_in --Cin-- LNA --C2--+-----+------------------------------+
  pad         (CS, CD,   | rf_tail      QVCO-mixer core        |-- RC -- PMOS SF --> if_ip, if_in
 200 fF        Rfb)      |   cell I <== AC coupling ==> cell Q |-- RC -- PMOS SF --> if_qp, if_qn
                       servo          IF taken at the pair sources
 iref --> bias ----------+-- tail reference <-- trim DAC (6 bit, PMOS) <-- trim[5:0]
 en   --> branch switches in the LNA, core and buffers
```

## Blocks

| Block | File | Content |
|---|---|---|
| LNA | `circuits/lna.spice` | cascoded CS stage with a res_high_po load and a PMOS share of its current, CD follower feeding back through a MIM and Rfb, input DC block, C2 to rf_tail, a held replica for power-down |
| QVCO-mixer core | `circuits/qvco_core.spice` | two relaxation cells with PMOS headers and regular-threshold commutating switches, MIM timing capacitors, AC-coupled PMOS-load coupling, trim and tuning MOSCap banks, source hold replica, a one-shot on en that ties each bank gate to its bias tap while the amplitude builds; drawn by `tools/core_layout.py` |
| Trim DAC | `circuits/trim_dac.spice` | 6-bit binary-weighted PMOS current DAC, one kit device per bit, unit 1.25 uA, 10 pF filter on vtrim |
| Bias | `circuits/bias.spice` | iref mirror, DAC master, tail reference with C1 and a servo that holds rf_tail on it, LNA reference, PMOS load bias, MOSCap bias |
| IF buffer | `circuits/if_buffer.spice` | res_high_po and MIM low-pass, PMOS source follower with its source and enable switch |
| Top level | `circuits/astriq_rx.spice` | connections only |

## Results

The figures below are from `signoff run signoff/astriq.toml` and `signoff run signoff/core.toml` on commit dec1108, with the extracted core in the receiver and the LNA, bias, DAC and IF buffers from their schematics. Each process corner runs at its own supply and temperature (tt 1.8 V and 27 C, ss 1.62 V and -20 C, ff 1.98 V and 85 C), the trim rows at 1.8 V and 27 C, and the tuning reach at the four supply and temperature extremes of each process. Power and IF purity are rows at tt only. The full table is written by `signoff run` to `build/signoff/astriq/spec/table.md`.

| Figure | Specification | tt | ss | ff | From |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 12 | 15.29 | 16.24 | 11.54 | extracted core |
| Conversion gain at 1.62 V and 85 C (dB) | at least 12 (project row) | 10.98 | 10.50 | 9.83 | extracted core |
| I/Q phase error (deg) | 4 or less | 1.35 | 1.50 | 1.68 | extracted core |
| IF purity (dB) | at least 25 | 26.4 |  |  | extracted core |
| IF frequency error (MHz) | 0.5 or less | 0.245 | 0.409 | 0.119 | extracted core |
| Start-up against the LO at 100 ns (ns) | 20 or less | 9.29 | 11.93 | 7.55 | extracted core |
| Sequence error (deg) | 45 or less | 2.05 | 2.06 | 1.82 | extracted core |
| Supply power (mW) | 18 or less | 17.3 |  |  | extracted core |
| Trim error at 1.8 V, 27 C (%) | 1 or less | 0.279 | 0.266 | 0.125 | extracted core |
| Trim range margin (%) | at least 0 | 15.5 | 3.33 | 13.9 | extracted core |
| Tuning reach margin, worst point (%) | at least 0 | 4.91 | 3.85 | 4.69 | extracted core |
| LNA S11 (dB) | -8 or better | -14.7 | -9.6 | -17.1 | schematic |
| LNA noise figure (dB) | 7 or less | 5.22 | 4.19 | 6.54 | schematic |
| LNA loop phase margin (deg) | at least 45 | 75.5 | 65.8 | 91.3 | schematic |
| LNA settling (ns) | 20 or less | 1.37 | 2.83 | 1.91 | schematic |
| Tail servo phase margin (deg) | at least 45 (project row) | 67.2 | 65.6 | 71.0 | schematic |
| LNA gain in the chain (dB) | | 15.90 | 17.21 | 13.65 | schematic LNA, extracted core load |
| Core gain (dB) | | -0.10 | -0.30 | -1.66 | extracted core |
| IF buffer gain (dB) | | -0.51 | -0.66 | -0.39 | schematic |
| Codes 0 and 63 (GHz) | | 1.826 to 2.784 | 1.686 to 2.490 | 2.075 to 3.239 | extracted core |
| Start-up run's LO over 15 to 30 ns against its LO at 100 ns (%) | | +0.25 | -0.05 | +0.30 | extracted core |

Over the four supply and temperature extremes of each process (`signoff sim signoff/astriq.toml chain --corner tt,ss,ff --at vdd=1.62,1.98 --at temp=-20,85` on commit dec1108), the conversion gain is 15.8 to 18.9 dB at -20 C, 13.1 and 13.4 dB at tt and ss with 1.98 V and 85 C, and 11.54 dB at ff with 1.98 V and 85 C.

The drawn core alone (`signoff/core.toml`, the same commit) gives an I/Q phase error of 2.03, 2.08 and 1.90 degrees at tt, ss and ff near 2.41 GHz, with LVS matched and DRC open only on Magic's licon.16 tool row. The core is 19526 um2 (99.18 x 196.87 um). `doc/qvco_core_layout.png` is a picture of it, written by `python3 tools/layout_png.py --out doc/qvco_core_layout.png --width 600` from the GDS of `make layout`.

The 20 fixed-seed mismatch samples of the quadrature bench are a stretch row. All 20 gave a value in that run, from -11.0 to +14.9 degrees, which is -16.6 to +20.2 degrees at 3 sigma against 5 degrees. Cell I led cell Q by 79.6 to 102.8 degrees in every sample, so none flipped the sequence. The varactor units of a bank share one mismatch draw in the simulated netlist, which overstates the banks' part of that figure. Start-up under mismatch at ss is recorded by `make startup-mismatch` (design notes) on an earlier core: 4 of 20 samples settle in 27 to 41 ns.

## Tools and commands

The project needs the sign-off command `signoff`, which judges the design against the locked limits in `signoff/astriq.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice 45, the sky130A PDK under `$PDK_ROOT` and Python 3 with numpy and pytest.

| Command | What it does |
|---|---|
| `make chain` | installs the Python packages, then runs the typical whole-chain transient and prints its figures |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make tables` | rebuilds the gm/ID tables and the core-alone LO table in `tables/` from ngspice sweeps |
| `make layout` | draws the core's GDS under `build/gds/` |
| `make extracted` | extracts the core with `signoff extract` and writes the netlist that the receiver's benches simulate, with each bank's parallel varactors as one instance (`tools/merge_varactors.py`) |
| `make level` | trims at tt and records gain and LO pull against input level on the extracted core (`tables/level_sweep.csv`) |
| `make startup-mismatch` | runs the start-up bench at ss over 20 fixed-seed mismatch samples (`tables/startup_mismatch.txt`) |

`.ci/run` calls `make test`.

## Ports of astriq_rx

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | 50 ohm RF input, behind 200 fF of pad and ESD capacitance |
| vtune | input | tuning voltage, 0.3 to 1.5 V, driven through 10 kohm |
| iref | input | 50 uA reference current sunk by the macro, constant over temperature |
| en | input | enable, 1.8 V CMOS, active high. Assert en only after vdd and iref have been stable for at least 2 us. Start-up is specified from that edge. With en held high through power-on, start-up fails the 20 ns row, because the LO settles only with the bias block. After en falls, keep it low for at least 1 us, between half-supply points, before asserting it again. After a 60 ns enable, restart against the LO 1 us after the new edge took 11.4 (tt), 12.0 (ss) and 14.6 ns (ff) after a 1 us power-down, and 24.1, 16.6 and 30.1 ns after a 100 ns power-down, which fails the 20 ns start-up at tt and ff (design notes, power-down before a new enable). Start-up after a power-down shorter than 1 us is not specified. |
| trim0 to trim5 | input | static trim code, 1.8 V CMOS, trim5 is the MSB |
| if_ip, if_in, if_qp, if_qn | output | I and Q IF, differential, each loaded by 1 pF. The output common mode is about 1.2 V at tt. |

## Simulation cost

The receiver benches run the whole receiver with the extracted core, and every bench that needs the trimmed code trims for itself, with nothing shared between benches. The LO settles within 20 ns of enable, so the trim, tuning and reach runs last 30 ns, the chain's runs 70 ns and the start-up run 100 ns (design notes, settling within 20 ns of enable). The receiver's configuration simulates Magic's netlist of the core with each bank's parallel varactor units as one instance with m (design notes, simulation time). The CI run of commit 105c217 took 29.2 minutes on 8 cores (178 minutes of CPU time) and ended in SIGNOFF OPEN on both configurations; its receiver spec check took 1576 s and the core's 144 s. In that run 6 transients printed the varactor's cosh overflow and ran again once with the next solver setting.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures with their cause and fix, and the figures that size the next steps.
