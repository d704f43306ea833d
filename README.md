# ASTRIQ

ASTRIQ is an inductorless 2.41 GHz receiver front end for SKY130, delivered as a hard macro with production frequency trim. A 50 ohm RF input is amplified by a shunt-shunt feedback LNA and down-converted to a 40 MHz low IF by a quadrature RC relaxation VCO whose two cells are also single-balanced mixers. The LO is trimmed in production by a 6-bit PMOS current DAC and tuned in operation by MOSCaps. The macro runs from 1.62 to 1.98 V and -20 to 85 C.

The LO is trimmed on capacitance. The trim DAC makes vtrim, which sets three MOSCap trim sub-banks on each pair source, and the tail current is fixed. The core is drawn by `tools/core_layout.py`, and every receiver bench simulates its extracted netlist. On the extracted core the trim reaches 2.41 GHz within 1 % at tt, ss and ff and vtune holds it over supply and temperature, but the conversion gain misses 12 dB at ff, because the drawn core's wiring softens the cell's switching. Every open item, with its reason, is in `signoff/pending`.

```
                          vtune (10 kohm)
                               |
 rf_in --Cin-- LNA --C2--+-----+------------------------------+
  pad         (CS, CD,   | rf_tail      QVCO-mixer core        |-- RC -- PMOS SF --> if_ip, if_in
 200 fF        Rfb)      |   cell I <== AC coupling ==> cell Q |-- RC -- PMOS SF --> if_qp, if_qn
                         R2           IF taken at the pair sources
 iref --> bias ----------+-- tail reference <-- trim DAC (6 bit, PMOS) <-- trim[5:0]
 en   --> branch switches in the LNA, core and buffers
```

## Blocks

| Block | File | Content |
|---|---|---|
| LNA | `circuits/lna.spice` | cascoded CS stage with a res_high_po load, CD follower feeding back through a MIM and Rfb, input DC block, C2 to rf_tail, a held replica for power-down |
| QVCO-mixer core | `circuits/qvco_core.spice` | two relaxation cells with PMOS headers, MIM timing capacitors, AC-coupled PMOS-load coupling, trim and tuning MOSCap banks, source hold replica; drawn by `tools/core_layout.py` |
| Trim DAC | `circuits/trim_dac.spice` | 6-bit binary-weighted PMOS current DAC, one kit device per bit, unit 1.25 uA |
| Bias | `circuits/bias.spice` | iref mirror, DAC master, tail reference with C1 and R2, LNA reference, PMOS load bias, MOSCap bias |
| IF buffer | `circuits/if_buffer.spice` | res_high_po and MIM low-pass, PMOS source follower with its source and enable switch |
| Top level | `circuits/astriq_rx.spice` | connections only |

## Results

Figures from the extracted core in the receiver were taken from `signoff sim signoff/astriq.toml ...` runs while the design was finished, and the LNA rows from the schematic. The full table of the final sign-off run is written by `signoff run` to `build/signoff/astriq/spec/table.md`.

| Figure | Specification | tt | ss | ff | From |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 12 | 13.4 (schematic) | | 8.9 | extracted core, chain |
| Core gain (dB) | +0.5 floor | +1.1 (schematic) | | -4.4 | extracted core, chain |
| LNA gain (dB) | 14.5 floor | 16.5 | 17.3 | 14.0 | schematic, lna_ac |
| LNA S11 (dB) | -8 or better | -18.6 | -12.5 | -17.9 | schematic, lna_ac |
| LNA noise figure (dB) | 7 or less | 5.2 | 4.1 | 6.5 | schematic, lna_noise |
| Trim range, codes 0 and 63 (GHz) | covers 2.41 | 1.745 to 2.752 | 1.602 to 2.474 | 1.990 to 3.182 | extracted core, scratch runs of the receiver |
| IF frequency error (MHz) | 0.5 or less | | | 0.56 | extracted core, chain |
| Core I/Q phase error near 2.41 GHz | 4 deg or less | met | met | met | extracted core, core bench |

Empty cells were not measured on the final design in this session.

## Tools and commands

The project needs the sign-off command `signoff`, which judges the design against the locked limits in `signoff/astriq.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice 45, the sky130A PDK under `$PDK_ROOT` and Python 3 with numpy and pytest.

| Command | What it does |
|---|---|
| `make chain` | installs the Python packages, then runs the typical whole-chain transient and prints its figures |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make tables` | rebuilds the gm/ID tables and the core-alone LO table in `tables/` from ngspice sweeps |
| `make layout` | draws the core's GDS under `build/gds/` |
| `make level` | records gain and LO pull against input level at tt |

`.ci/run` calls `make test`.

## Ports of astriq_rx

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | 50 ohm RF input, behind 200 fF of pad and ESD capacitance |
| vtune | input | tuning voltage, 0.3 to 1.5 V, driven through 10 kohm |
| iref | input | 50 uA reference current sunk by the macro, constant over temperature |
| en | input | enable, 1.8 V CMOS, active high |
| trim0 to trim5 | input | static trim code, 1.8 V CMOS, trim5 is the MSB |
| if_ip, if_in, if_qp, if_qn | output | I and Q IF, differential, each loaded by 1 pF. The output common mode is about 1.2 V at tt. |

## Simulation cost

The receiver benches run the whole receiver with the extracted core. A 30 ns run takes about 50 to 70 s on one core while the other cores are loaded, and the start-up benches run 450 to 650 ns, five times the slowest bias time constant that enable disturbs (design notes). CI_TIME_SENTENCE

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures with their cause and fix, and the figures that size the next steps.
