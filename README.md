# ASTRIQ

ASTRIQ is an inductorless 2.41 GHz receiver front end for SKY130, delivered as a hard macro with production frequency trim. A 50 ohm RF input is amplified by a shunt-shunt feedback LNA and down-converted to a 40 MHz low IF by a quadrature RC relaxation VCO whose two cells are also single-balanced mixers. The LO is trimmed in production by a 6-bit PMOS current DAC and tuned in operation by MOSCaps. The macro runs from 1.62 to 1.98 V and -20 to 85 C.

This is the first cut. Every block is on transistors, and the whole receiver down-converts a tone with clean I and Q IF at typical. The conversion gain is 11.5 dB at typical against the 12 dB required, because the core itself gives only about -1 dB. Most rows at the slow and fast corners are still open, mainly because the tail current moves the LO too little for the trim DAC to cover the process spread (see the design notes).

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
| Relaxation cell | `circuits/relax_cell.spice` | cross-coupled lvt pair, commutating switches, RF-driven tail, res_high_po loads with PMOS loads in shunt, enable switch |
| QVCO-mixer core | `circuits/qvco_core.spice` | two cells, MIM timing capacitors, AC-coupled PMOS-load coupling network, AC-coupled cap_var_lvt MOSCaps on vtune |
| Trim DAC | `circuits/trim_dac.spice` | 6-bit binary-weighted PMOS current DAC, one kit device per bit, unit 1.25 uA |
| Bias | `circuits/bias.spice` | iref mirror, DAC master, tail reference with C1 and R2, LNA reference, PMOS load bias, MOSCap bias |
| IF buffer | `circuits/if_buffer.spice` | res_high_po and MIM low-pass, PMOS source follower with its source and enable switch |
| Top level | `circuits/astriq_rx.spice` | connections only |

## Results

All figures are from the schematic with estimated wire loads, from `signoff run signoff/astriq.toml` (the CI run). The core is not drawn yet, so no figure is from an extracted layout. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) and ff (1.98 V, 85 C, res and cap low).

| Figure | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 12 | 11.5 | not measured | not measured | chain |
| LNA S11 (dB) | -8 or better | -9.9 | -8.0 | -9.7 | lna_ac |
| LNA noise figure (dB) | 7 or less | 5.0 | 4.0 | 6.3 | lna_noise |
| I/Q phase error (deg) | 4 or less | 0.01 | not measured | not measured | chain |
| Start-up (ns) | 20 or less | 7.0 | not measured | not measured | startup |
| Power (mW) | 18 or less | 13.5 | | | chain |
| Trim error (%) | 1 or less | 0.05 | trim fails | trim fails | trim |
| Trim range margin (%) | at least 0 | 2.9 | -13.3 | -19.0 | trim |
| Tuning reach margin (%) | at least 0 | -6.0 | not measured | not measured | reach |
| IF purity (dB) | at least 25 | 53.0 | | | chain |
| IF frequency error (MHz) | 0.5 or less | 0.02 | not measured | not measured | chain |
| LNA phase margin (deg) | at least 45 | 113 | 109 | 121 | lna_loop |
| LNA enable settling (ns) | 20 or less | 8.3 | 6.2 | 9.4 | lna_enable |
| Start-up sequence error (deg), project row | 45 or less | 0.0 | not measured | not measured | startup |
| Mismatch phase error, 3 sigma over 20 samples (deg) | 5 or less (stretch) | 21.2 | | | quadrature |

"Not measured" means that the bench trims first at 1.8 V and 27 C of its own process, and the trim cannot reach 2.41 GHz there. Every open row, with its reason, is in `signoff/pending`, which CI prints.

## Tools and commands

The project needs the sign-off command `signoff`, which judges the design against the locked limits in `signoff/astriq.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice 45, the sky130A PDK under `$PDK_ROOT` and Python 3 with numpy and pytest.

| Command | What it does |
|---|---|
| `make chain` | installs the Python packages, then runs the typical whole-chain transient and prints its figures |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make tables` | rebuilds the gm/ID tables in `tables/` from ngspice sweeps |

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

One short run (30 ns of the whole receiver) takes about 11 s and one long run (100 ns) about 28 s at tt on one core (timed while the sign-off run loaded the other cores). The sign-off run makes 98 transients of the whole receiver and 12 LNA deck runs, and took 2 minutes 24 seconds on 8 cores in a clean clone.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures with their cause and fix, and the figures that size the next steps.
