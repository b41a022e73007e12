# Initra

Initra is a family of two fully differential low-noise amplifiers on SKY130 transistors: Initra for UWB band group 1 (3.1 to 4.8 GHz) and Initra HB for the HRP UWB channels 5 to 9 (6.24 to 8.24 GHz). Both have the same pins in the same order and are held to the same rows over their own bands, so a receiver deck swaps one subcircuit name. Each sits behind the differential antenna port of an impulse-radio ranging receiver and drives a 100-ohm differential load in parallel with the mixer input.

Each half is a common-gate input stage whose gate is driven from the opposite input through a coupling capacitor Cc. The cross-coupling boosts the input transconductance by about 1.8, so the match needs less current and the channel noise of the input device falls by the same factor. A common-source stage is stacked on the input stage and reuses its current, and a bleed sink under each common-source device adds current that the match does not want in the input device. The first stage resonates low in the band (f_L) and the second high (f_H), so the cascade is flat. A source follower drives the output. A 4-bit binary-weighted mirror DAC trims the core current, because the input match follows gm, and a production procedure picks the code from the measured S11.

This is release six. Pin en puts the amplifier in standby between the listening windows of a duty-cycled receiver, where it draws nanoamps from vdd, and brings it back to its trimmed gain within 280 ns (Initra HB within 370 ns). Three blocks are drawn in Magic: the core (both pairs, their capacitors and the trim DAC), the output buffer and the bias network. Initra's rows are judged with all three extracted from their layouts, so only the six inductors and Rcm stay schematic, and the IP can be placed. A Verilog-A model of the amplifier, fitted at each corner to the extracted blocks, carries the IIP3 row. doc/datasheet.rst is the datasheet, written as a user guide. Initra HB shares the drawn buffer, the drawn bias network and the trim DAC unchanged, and has its own pairs and inductors. Its core is simulated as its schematic until it is drawn, and every row of the variant is met at the four sign-off corners except the noise figure at ss_hot, and noise figure and ripple miss at some crossings of the ranges (see Initra HB below). The noise figure at ss_hot stays open at 5.58 dB against 5.0 dB.

## Block diagram

```
                  Ls to vss        L1: d1 to s2, C1: d1 to vss        L2: d2 to vcm
 rf_inp/rf_inn --> [cg_pair: M1, Cc, Cn] --d1--> [cs_pair: Cb, M2, Rdeg, Cn2, C2] --d2--> [buffer: M3, M4] --> rf_outp/rf_outn
                        ^ gp/gn                       ^ g2p/g2n   | s2p/s2n             ^ vb3         100 ohm || Cmix
                        |                             |           v                     |
 iref, trim[3:0] --> [trim_dac] --itrim, ifix--> [bias: PMOS flips, 1/5 replica, 6/7 vdd divider, bleed sinks, feeds]
                          ^ en_buf, en_n                 ^ en
                          +------------------------------+  (en buffer and standby switches in the bias network)
                                                   vdd --Rcm-- vcm (both L2)

 drawn:     initra_core = [cg_pair] + [cs_pair] + [trim_dac];  initra_buffer = [buffer];  initra_bias = [bias]
 schematic: Ls, L1, L2 (lumped, Q of 8) and Rcm

 Initra HB (initra_hb_lna):
 shared, drawn:  [buffer], [bias], and [trim_dac] inside the HB core, all unchanged
 its own:        [cg_pair] and [cs_pair] of the HB size table (schematic until drawn), Ls, L1, L2 (Q of 8 at 7.2 GHz)
```

Each half carries one DC path, vdd to Rcm to L2 to M2 to L1 to M1 to Ls to vss, and the bleed sink draws a further 2 mA from s2 through M2 alone.

## Pins

The subcircuits `initra_lna` (circuit/initra_lna.spice) and `initra_hb_lna` (circuit/initra_hb_lna.spice) take their ports in this order, and each level holds for both over the corners.

| Pin | Direction | Level | Description |
|---|---|---|---|
| rf_inp, rf_inn | input | at most 0.02 V DC through Ls | Differential RF input, 100 ohm |
| rf_outp, rf_outn | output | 0.37 to 0.79 V DC on over the corners, 1.06 to 1.49 V 250 ns into standby at the sign-off corners, and higher as standby settles and at 85 C and 1.98 V | Source-follower outputs into 100 ohm differential and the mixer input |
| en | input | 1.8 V CMOS | High for on, low for standby |
| trim3, trim2, trim1, trim0 | input | 1.8 V CMOS, static | Bias trim code, trim3 is the MSB, picked at the temperature and supply of use |
| iref | input | 0.91 to 0.99 V, on and in standby | Reference current, 50 uA sourced into the pin |
| vdd | supply | 1.62 to 1.98 V | Single supply |
| vss | ground | 0 V | Ground and substrate |

The pins serve both amplifiers, and the levels above hold for both. You instantiate either as

```
Xlna rf_inp rf_inn rf_outp rf_outn en trim3 trim2 trim1 trim0 iref vdd vss initra_lna
Xlna rf_inp rf_inn rf_outp rf_outn en trim3 trim2 trim1 trim0 iref vdd vss initra_hb_lna
```

after including the files of circuit/ and the kit's models. The inductors are lumped models with a series loss that gives Q of 8 at the frequency fq (circuit/initra_inductor.spice), 4 GHz in Initra and 7.2 GHz in Initra HB. The trim DAC takes its cascode bias from the reference itself, so the iref pin sinks its current at about 1 V whether en is high or low, and needs nothing from vdd. The benches still ramp the reference with the supply.

## Production trim

The trim code sets the core current to iref·(8+code)/16 times a fixed ratio, from 0.5 to 1.44 times its value at code 8. You pick the code with the procedure in scripts/trim.tcl:

```
tclsh scripts/trim.tcl bg1 DIR
tclsh scripts/trim.tcl hb DIR
```

The first argument is the variant, bg1 for Initra and hb for Initra HB, and it has no default: a call without it stops with its usage line, because an HB part judged over band group 1 picks code 15 without an error. DIR holds code00.s2p to code15.s2p, one 2-port Touchstone file (RI, MA or DB, any frequency unit, 100-ohm reference) for each code. For each code the procedure takes the worst S11 over the variant's band (3.1 to 4.8 GHz or 6.24 to 8.24 GHz, from scripts/variants.tcl), finds the least of these 16 values, and picks the lowest code whose worst S11 lies within 0.1 dB of it. It prints `code = N`, `s11_worst_db = X` and `range_end`, which is 1 when the pick is code 0 or 15 because the trim range is then used up. A missing, garbled or short file, or a reference other than 100 ohm, stops it with a message that names the file and a non-zero exit status, and no code is picked. Every bench whose row is after trim writes the 16 files from one ngspice run, calls the same procedure and reports its figures at the pick.

The figures hold at the code picked at the temperature and supply where the part works. A code picked at 27 C and 1.8 V and held to 85 C and 1.62 V takes the noise figure of slow silicon above the specification's 5.0 dB, so run the procedure at the temperature and supply of use, and pick again when they change.

## Results

All figures are from one whole run of `signoff run signoff/initra.toml --release` on a clean clone, with the core (both pairs, their capacitors and the trim DAC), the buffer and the bias network extracted from their layouts with their wiring capacitance, and the inductors and Rcm as schematic. Each figure is taken at the code that the trim procedure picked at that corner. The typical column is the tt corner (1.8 V, 27 C). The worst column is the worst of tt, ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with mismatch where the row asks for it. The rows are those of the specification, and none is eased.

| Row | Limit | Typical | Worst, where | Source | Status |
|---|---|---|---|---|---|
| s21_min | at least 10 dB | 14.12 dB | 11.36 dB, ss_hot | extracted blocks | met |
| s21_ripple | at most 3 dB | 1.99 dB | 2.77 dB, ff_cold | extracted blocks | met |
| s11_max | at most -8 dB | -15.60 dB | -15.05 dB, ss_hot | extracted blocks | met |
| s21_mismatch (5 samples a corner) | at least 10 dB | 13.94 dB (worst tt sample) | 11.20 dB, ss_hot | extracted blocks | met |
| s11_mismatch (5 samples a corner) | at most -8 dB | -15.43 dB (worst tt sample) | -14.82 dB, ss_hot | extracted blocks | met |
| s11_trimmed (stretch) | at most -10 dB | -15.60 dB | -15.05 dB, ss_hot | extracted blocks | met |
| nf_max | at most 5.0 dB | 3.85 dB | 4.83 dB, ss_hot | extracted blocks | met |
| nf_typical (stretch) | at most 4 dB | 3.85 dB | | extracted blocks | met |
| mu, 16 codes, 10 MHz to 20 GHz | above 1 | 1.25 | 1.14, ss_hot | extracted blocks | met |
| mu_prime, 16 codes, 10 MHz to 20 GHz | above 1 | 1.33 | 1.27, ss_hot | extracted blocks | met |
| cm_poles, 16 codes | 0 | 0 | 0 | extracted blocks | met |
| dac_ratio (20 samples a corner) | at most 4% | 1.01% (worst tt sample) | 1.21%, ss_cold | extracted blocks | met |
| function_tt | at least 10 dB | 15.39 dB | | extracted blocks | met |
| function | at least 10 dB | 15.39 dB | 11.93 dB, ss_hot | extracted blocks | met |
| power | at most 24 mW | 22.49 mW | | extracted blocks | met |
| off_current | at most 1 uA | 0.003 uA | 0.011 uA, ss_hot | extracted blocks | met |
| wake_time | at most 1000 ns | 192 ns | 273 ns, ss_hot | extracted blocks | met |
| iip3 | at least -12 dBm | -8.97 dBm | -10.08 dBm, ss_cold | model | met |
| model_agreement | at most 1 dB | 0.13 dB | 0.15 dB, ss_hot | model | met |

signoff's notes and its table.md say "met on the schematic" for every row of a models configuration, also where the cells are listed with their layouts. The figures come from the extracted netlists of the listed layouts (cells.spice in each run folder), so this table names the source itself. The source column says where a figure comes from: "extracted blocks" is the transistors with the core, the buffer and the bias network extracted, "extracted" a drawn block alone, and "model" the Verilog-A model fitted at that corner to the extracted blocks at the trim pick. doc/datasheet.rst gives every figure with its least, typical and greatest value.

Extraction of the buffer and the bias network took some of the margins that the schematic blocks gave. Against the release-four run, with only the core extracted, the least S21 at ss_hot fell from 11.76 to 11.36 dB (11.55 to 11.20 dB with mismatch), the transient gain at ss_hot from 12.36 to 11.93 dB, mu at ss_hot from 1.24 to 1.14, and NF at ss_hot rose from 4.80 to 4.83 dB. The ripple at ff_cold went from 2.75 to 2.77 dB. The schematic buffer carried 20 fF of estimated wiring at each follower gate, which the second tank counted on, and the drawn gate node carries less, so f_H rose by about 0.3 GHz (doc/design_notes.rst). Power fell from 22.65 to 22.49 mW, and IIP3 at ss_cold rose from -10.16 to -10.08 dBm.

Each drawn block has one row of its own, judged on that block alone in its own configuration. From one whole run of each configuration with `--release` on the same clean clone:

| Row | Configuration | Limit | Typical | Worst, where | Source | Status |
|---|---|---|---|---|---|---|
| dac_ratio of the core alone (20 samples at tt) | signoff/initra_core.toml | at most 4% | 1.02% (worst sample) | 1.02%, tt | extracted | met |
| buffer_gain, least from 3.1 to 4.8 GHz | signoff/initra_buffer.toml | at least -13.5 dB | -10.53 dB | -12.61 dB, ss_hot | extracted | met |
| vg2_ratio (20 samples a corner) | signoff/initra_bias.toml | at most 1% | 0.43% (worst tt sample) | 0.44%, ss_hot | extracted | met |

### Trim picks

The sparam, noise, function, standby, wake and model benches each run the procedure on their own 16 Touchstone files, and all six picked the same code at each corner of that run.

| Corner | Pick | Picks of the 5 mismatch samples (sparam) | M1 current at the pick |
|---|---|---|---|
| tt | 8 | 7 to 9 | 1.11 mA |
| ss_hot | 13 | 13 to 14 | 1.40 mA |
| ss_cold | 6 | 5 to 7 | 0.87 mA |
| ff_cold | 2 | 2 to 3 | 0.81 mA |

No corner or sample picks code 0 or 15. ff_cold sits two codes from the end of the range and ss_hot two from the other end, and their samples reach codes 2 and 14.

### Linearity

The specification's IIP3 row is read from the model, so the transistors' linearity bench runs outside the sign-off. These figures are from the last run of `make linearity`, with the core, the buffer and the bias network extracted, at each pick, with two tones of -45 dBm at 3.98 and 4.02 GHz. The stage shares are referred to the input, from the rise of IM3 across each stage.

| Corner | Pick | IIP3 | CG share | CS share | Follower share | Gain |
|---|---|---|---|---|---|---|
| tt | 8 | -8.91 dBm | 0.27 dBm | -6.64 dBm | -3.47 dBm | 15.46 dB |
| ss_hot | 13 | -7.78 dBm | -0.86 dBm | -4.75 dBm | -2.53 dBm | 12.07 dB |
| ss_cold | 6 | -10.07 dBm | -0.98 dBm | -6.82 dBm | -6.13 dBm | 15.42 dB |
| ff_cold | 2 | -9.45 dBm | 3.08 dBm | -7.88 dBm | -3.38 dBm | 17.24 dB |

### Behavioural model

model/initra_lna.va is a differential Verilog-A model of the amplifier: an input conductance, capacitance and shunt inductance, a saturating transconductance with the cubic term of V_IP3, two tanks (f_L, Q_L and f_H, Q_H), an output resistance and capacitance, and input-referred white noise. `make build` compiles it with OpenVAF, and signoff/initra.toml loads it through [spice] osdi. The model bench fits it at each corner to the extracted blocks at the trim pick, then runs it for the iip3 and model_agreement rows. In the sign-off run its S21 at 4 GHz is within 0.10 to 0.15 dB of the transistors' and within 0.52 to 0.63 dB across the band, and its IIP3 at 4 GHz is within 0.02 dB of the transistors' two-tone figure at every corner. The datasheet gives its parameters, its fitted cards and the limits of its use, and `make model-sweeps` records its IIP3 and compression across the band in doc/model_sweeps.rst. The model covers the on state only: it has no en pin, no standby and no wake, so simulate a duty-cycled receiver's wake with the transistors.

### Across the band at tt

At tt and code 8 the sparam and noise benches of that run give:

| Frequency (GHz) | 3.1 | 3.5 | 3.95 | 4.4 | 4.8 |
|---|---|---|---|---|---|
| S21 (dB) | 14.47 | 16.10 | 15.57 | 14.70 | 14.12 |
| NF (dB) | 3.85 | 3.56 | 3.53 | 3.65 | 3.84 |

| Figure | Value at tt | Bench |
|---|---|---|
| Realised boost \|vgs1/vin\| at 4 GHz | 1.80 | sparam |
| f_L (peak of the first stage) | 3.35 GHz | sparam |
| f_H (peak of the second stage) | 6.85 GHz | sparam |
| Transient gain at 4 GHz against S21 at 4 GHz | 15.39 dB against 15.47 dB | function, sparam |
| Supply current | 12.47 mA | function |
| M1 current, and against its replica | 1.11 mA, 0.959 | function |

![S21 and S11 at every corner](doc/plots/s_parameters.png)

![Noise figure at every corner](doc/plots/noise_figure.png)

The plots are made by scripts/plot_curves.py from every corner of the last sign-off run (`make plots`, which needs matplotlib). doc/datasheet.rst holds these and the model's curves.

### Power-down

Hold en low between listening windows and raise it at least 280 ns before a window opens. In standby every current source is off (the DAC's banks, base and fixed sinks, the PMOS flips under their hvt header, the replica, the bleed and follower sinks and the M2 gate divider), and every current-setting node is held at a rail. Keep the reference on: the iref pin goes on sinking its 50 uA, which holds the DAC's cascode bias, and the current from vdd below leaves it out. The standby and wake benches of the sign-off run give, with the three blocks extracted, at each corner's trim pick:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Current from vdd in standby, 5 to 10 us after en falls (uA, at most 1) | 0.0035 | 0.0109 | 0.0033 | 0.0027 |
| Wake time (ns, at most 1000) | 192 | 273 | 266 | 169 |
| Gain at 4.0 GHz before standby and 1 us after the wake (dB) | 14.57, 14.57 | 11.32, 11.31 | 14.67, 14.67 | 16.20, 16.19 |
| Output DC level, en high and in standby (V) | 0.557, 1.369 | 0.365, 1.236 | 0.380, 1.059 | 0.781, 1.492 |
| iref pin, en high and in standby (V) | 0.927, 0.927 | 0.952, 0.952 | 0.994, 0.994 | 0.909, 0.909 |
| Supply current with en high, and its peak at the wake (mA) | 12.46, 12.49 | 11.91, 11.93 | 10.93, 10.95 | 12.54, 12.54 |

The wake time runs from en crossing half of vdd (a 100 ps edge through 1 kohm, after 250 ns of standby) to the last time that the output's amplitude at 4.0 GHz, a -40 dBm tone read in windows of four cycles, lies more than 1 dB from its value before standby. The wake bench steps at 8 points a cycle, so its gain reads 0.6 to 1.0 dB below the function bench's; the wake time compares the gain with its own value before standby, so that offset cancels. The supply current overshoots its settled value by at most 0.19% at the wake, M1's current by at most 1.02% and vg1 by at most 1.33%, and the iref pin does not move. In standby the follower sinks are off and the outputs rise by 0.7 to 0.9 V 250 ns into standby at the sign-off corners, and further as standby settles and at 85 C and 1.98 V, so couple a mixer that cannot take that step through capacitors. The iref pin stays at 0.91 to 0.99 V in both states, never above vdd, so the reference source needs a compliance of 1.0 V at the pin. At the crossing ff_hot_low (ff, 85 C, 1.62 V) standby draws 0.22 uA (doc/crossings.rst). How fast the part enters standby is not measured: the benches read the current from 5 us after en falls.

![Output envelope through a wake](doc/plots/wake_envelope.png)

### Out of band and group delay

The second stage peaks at 6.65 to 7.0 GHz, so the passband reaches into the 5 GHz WLAN band. The sparam bench of the sign-off run reads these figures from one sweep of 1 to 12 GHz at each corner's trim pick, and no row reads them:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 2.4 GHz (dB) | 6.51 | 3.86 | 7.05 | 8.01 |
| S21 from 5.15 to 5.85 GHz, least and greatest (dB) | 13.08, 13.75 | 11.34, 11.38 | 14.68, 14.72 | 13.18, 14.46 |
| S21 least from 3.1 to 4.8 GHz (dB) | 14.12 | 11.36 | 14.72 | 15.19 |
| 3 dB band edges (GHz) | 2.950, 5.818 | 2.879, 6.831 | 2.890, 6.915 | 2.998, 4.905 |
| Group delay from 3.1 to 4.8 GHz, least and greatest (ps) | 109.5, 278.8 | 110.6, 278.2 | 108.3, 273.8 | 108.2, 280.8 |

At ss_hot the WLAN band sees as much gain as the least in band, so a receiver that must reject 5 GHz WLAN needs its own filter.

![S21 from 1 to 12 GHz](doc/plots/s21_wideband.png)

### Headroom and the bias loop

`make headroom` powers the amplifier up at codes 0 and 15 at every corner, with the core, the buffer and the bias network extracted. In its last run the least margin above Vdsat is M1's at ss_hot and code 15, 0.204 V, and M2 keeps at least 0.83 V everywhere. The switch at the foot of the M2 gate divider drops 3.8 to 5.3 mV and the flips' header 2.4 to 6.5 mV. A 10% step of iref after settling moves the M1 gate reference vg1 by 9.7 to 14.4 mV, with at most 0.12% overshoot (ss_cold) and 132 ns of settling to 2% (ss_hot).

The runs at the crossings of the ranges are in doc/crossings.rst.

## Initra HB

Initra HB covers the HRP UWB channels 5 (6.24 to 6.74 GHz) to 9 (7.74 to 8.24 GHz) with the same circuit as Initra. Its pairs come from a second column of the size table in scripts/write_pairs.tcl, and each value that differs from band group 1 carries its reason in circuit/initra_hb_cg_pair.spice and circuit/initra_hb_cs_pair.spice. M1 has 44 fingers of the same 1 by 0.15 um shape, so the shared replica still sets its current density, Cc is 1.15 pF (boost 1.88 at 7.2 GHz), d1 carries no tank MIM, and M2's degeneration is 5 ohm. The first tank peaks at 6.5 to 6.75 GHz and the second at 9.3 to 9.9 GHz, above the band, so that its rising slope flattens the first tank's fall (Ls 1.3 nH, L1 3.0 nH, L2 2.0 nH, each with Q of 8 at 7.2 GHz). The HB core (circuit/initra_hb_core.spice) is not drawn yet. Until it is, it carries the wiring capacitance of the extracted band-group-1 core net by net (circuit/initra_hb_wires.spice, typed out by scripts/wire_loads.tcl from `signoff extract signoff/initra_core.toml initra_core`), because it will be drawn in the same placement.

All figures are from one whole run of `signoff run signoff/initra_hb.toml`, with the HB core as its schematic, the buffer and the bias network extracted from their layouts, and the inductors and Rcm as schematic, at each corner's trim pick. The rows are those of signoff/initra_hb.limits.toml, the same limits as band group 1 over 6.24 to 8.24 GHz, stability to 30 GHz and the tone at 7.2 GHz. The shared DAC's dac_ratio row is judged once, with band group 1.

| Row | Limit | Typical | Worst, where | Source | Status |
|---|---|---|---|---|---|
| s21_min | at least 10 dB | 14.21 dB | 11.08 dB, ss_hot | HB core schematic, buffer and bias extracted | met |
| s21_ripple | at most 3 dB | 2.24 dB | 2.84 dB, ss_cold | HB core schematic, buffer and bias extracted | met |
| s11_max | at most -8 dB | -16.58 dB | -16.50 dB, ff_cold | HB core schematic, buffer and bias extracted | met |
| s21_mismatch (5 samples a corner) | at least 10 dB | 14.21 dB (worst tt sample) | 10.99 dB, ss_hot | HB core schematic, buffer and bias extracted | met |
| s11_mismatch (5 samples a corner) | at most -8 dB | -16.56 dB (worst tt sample) | -16.34 dB, ff_cold | HB core schematic, buffer and bias extracted | met |
| s11_trimmed (stretch) | at most -10 dB | -16.58 dB | -16.50 dB, ff_cold | HB core schematic, buffer and bias extracted | met |
| nf_max | at most 5.0 dB | 4.47 dB | 5.58 dB, ss_hot | HB core schematic, buffer and bias extracted | **open**, on signoff/pending |
| nf_typical (stretch) | at most 4 dB | 4.47 dB | | HB core schematic, buffer and bias extracted | missed |
| mu, 16 codes, 10 MHz to 30 GHz | above 1 | 1.13 | 1.08, ss_hot | HB core schematic, buffer and bias extracted | met |
| mu_prime, 16 codes, 10 MHz to 30 GHz | above 1 | 1.18 | 1.14, ss_hot | HB core schematic, buffer and bias extracted | met |
| cm_poles, 16 codes | 0 | 0 | 0 | HB core schematic, buffer and bias extracted | met |
| function_tt | at least 10 dB | 16.07 dB | | HB core schematic, buffer and bias extracted | met |
| function | at least 10 dB | 16.07 dB | 12.34 dB, ss_hot | HB core schematic, buffer and bias extracted | met |
| power | at most 24 mW | 21.67 mW | | HB core schematic, buffer and bias extracted | met |
| off_current | at most 1 uA | 0.016 uA | 0.020 uA, ss_hot | HB core schematic, buffer and bias extracted | met |
| wake_time | at most 1000 ns | 269 ns | 368 ns, ss_cold | HB core schematic, buffer and bias extracted | met |
| iip3 | at least -12 dBm | -9.78 dBm | -11.13 dBm, ss_cold | model | met |
| model_agreement | at most 1 dB | 0.02 dB | 0.05 dB, ff_cold | model | met |

The configuration ends with SIGNOFF OPEN, because nf_max at ss_hot stays on signoff/pending. It misses by 0.58 dB at 8.24 GHz and 0.28 dB at 6.24 GHz, and the three attempts that were made to close it, with the noise-factor terms that show why, are in doc/design_notes.rst ("Initra HB noise figure at ss_hot"). At the other three corners NF is at most 4.47 dB.

The trim procedure picked codes 6 (tt), 10 (ss_hot), 4 (ss_cold) and 2 (ff_cold), and the mismatch samples 7 to 8, 10 to 11, 4 to 5 and 2 to 3, so no corner or sample reaches code 0 or 15. M1 runs at 0.971 of its replica's current density at tt. `make headroom CONFIG=signoff/initra_hb.toml` gives M1 at least 0.31 V above Vdsat (ss_hot, code 15) and M2 at least 0.84 V.

At tt the sparam and noise benches give:

| Frequency (GHz) | 6.24 | 6.74 | 7.24 | 7.74 | 8.24 |
|---|---|---|---|---|---|
| S21 (dB) | 14.21 | 16.23 | 16.35 | 15.84 | 15.33 |
| NF (dB) | 4.43 | 4.13 | 4.10 | 4.23 | 4.47 |

![Initra HB S21 and S11 at every corner](doc/plots/hb_s_parameters.png)

![Initra HB noise figure at every corner](doc/plots/hb_noise_figure.png)

The transistors' two-tone figures at 7.18 and 7.22 GHz, -45 dBm a tone, from `make linearity CONFIG=signoff/initra_hb.toml`, beside the model's iip3 row of the sign-off run (tones at 7.20 and 7.21 GHz):

| Corner | Pick | Transistor IIP3 | CG share | CS share | Follower share | Model IIP3 |
|---|---|---|---|---|---|---|
| tt | 6 | -9.57 dBm | -2.42 dBm | -5.53 dBm | -5.73 dBm | -9.78 dBm |
| ss_hot | 10 | -9.55 dBm | -2.06 dBm | -4.16 dBm | -6.82 dBm | -8.86 dBm |
| ss_cold | 4 | -11.26 dBm | -4.28 dBm | -4.63 dBm | -8.92 dBm | -11.13 dBm |
| ff_cold | 2 | -9.77 dBm | -2.69 dBm | -5.98 dBm | -5.65 dBm | -10.12 dBm |

The shared follower's share at ss_cold is 2.8 dB lower than at 4 GHz, so ss_cold keeps 0.87 dB over the limit in the model.

These figures are from the four sign-off corners. At 85 C and 1.62 V the noise figure also exceeds 5.0 dB on typical and fast silicon, and at -40 C and 1.98 V the ripple of slow silicon exceeds 3 dB.

## Sign-off and what is open

The project's sign-off is `signoff`, a tool that the project needs and that is installed on the design machines (`signoff help`). It judges every row of the five limits files in signoff/ (initra, initra_hb, initra_core, initra_buffer and initra_bias), unchanged copies of the locked limits, on the benches of signoff/initra.toml and signoff/initra_hb.toml (the two amplifiers, kind models) and of one configuration of kind analog for each drawn block: signoff/initra_core.toml, signoff/initra_buffer.toml and signoff/initra_bias.toml, each with DRC, LVS and extraction of its layout. Only a last line of SIGNOFF PASS is signed off.

signoff/initra.toml and the three block configurations end with SIGNOFF PASS under `signoff run --release` on a clean clone of the release-six code, with band group 1's figures identical to release five's, and their rows are met at every corner. signoff/initra_hb.toml ends with SIGNOFF OPEN under `signoff run`: nf_max at ss_hot (5.58 dB against 5.0 dB) is the one row on signoff/pending, and every other row of Initra HB is met at every corner. It was not run with `--release`, which fails on an open row until the lock marks that row out of reach.

Eight planted faults are in place, and the sign-off run caught each at every corner. Each patch applies to a copy of the project, and the faults that touch a drawn block change its layout script and its schematic alike, with the layouts rebuilt by `make layout`.

| Fault | Slip | Must break | Caught by |
|---|---|---|---|
| tests/faults/core_cascode_gate_open.patch | One reference cascode's gate of the trim DAC left unconnected in the layout | lvs of the core | LVS: one nfet and one net more in the layout |
| tests/faults/dac_bank_short.patch | The 4-unit DAC bank drawn with three units | lvs of the core | LVS: the bank's mirror and cascode sizes differ |
| tests/faults/sink_strip_swapped.patch | One drain strip of the follower sinks taken to outp where the common-centroid pattern sends it to outn | lvs of the buffer | LVS: M4a 124 um and M4b 116 um against 120 um |
| tests/faults/divider_top_long.patch | The top unit of the M2 gate divider drawn 10% long | lvs of the bias network | LVS: XRG2t 14.96 um against 13.6 um |
| tests/faults/follower_sink_quarter.patch | Each follower sink drawn with 16 of its 60 fingers | iip3 | the model's IIP3 fell to -15.81 to -19.17 dBm over the corners |
| tests/faults/divider_switch_tied_on.patch | The gate of the M2 gate divider's switch drawn to vdd | off_current | standby drew 14.0 to 22.7 uA |
| tests/faults/vb3_clamp_missing.patch | The vb3 clamp left out while its feed is switched off | off_current | standby drew 4.5 to 6.4 uA |
| tests/faults/hb_l2_copy_slip.patch | The band-group-1 L2 line (4.5 nH, Q of 8 at 4 GHz) copied into initra_hb_lna | s21_ripple of Initra HB | ripple of 8.2 to 14.6 dB over the corners |

## Setting up and running

The design machine needs the SKY130 kit under $PDK_ROOT, ngspice, Magic, OpenVAF (`openvaf`), tclsh, Python 3 with numpy and scikit-rf, and `signoff`. OpenVAF is not a Debian package, so `.ci/run` stops with a message where it is missing. Two commands do all the work:

| Command | What it does |
|---|---|
| `make typical` | The main job: the benches sparam, noise, stability, dac, function, headroom, standby and wake at the typical corner, in one `signoff sim` run over the machine's cores, with their figures and the rows they judge printed (5 minutes on the 8 cores of the design machine). `make typical CONFIG=signoff/initra_hb.toml` runs Initra HB, without the shared DAC's bench. The linearity and model benches take longer and run in `make linearity` and the sign-off |
| `make test` | The tests: the netlist check and the layout, then the project's own tests (`tclsh tests/all.tcl`) beside `signoff run` on every configuration in signoff/, with Initra HB's run started when band group 1's reaches its fault stage, and the tests' log printed at the end |

Other targets run what is too long for the sign-off, and you run them by hand:

| Target | What it does |
|---|---|
| `make linearity` | The two-tone bench at every corner, one corner after another (its last run took 15 minutes, about 4 minutes a corner, with other runs beside it); CONFIG=signoff/initra_hb.toml runs Initra HB, and so it does for `make headroom` |
| `make model-sweeps` | IIP3 and 1 dB compression across the band, and the two-tone spectrum, from the model fitted at every corner (doc/model_sweeps.rst; its last run took 11 minutes with other runs beside it) |
| `make datasheet-table` | Writes doc/datasheet_figures.rst from the last sign-off run |
| `make headroom` | Power-up at codes 0 and 15 and a 10% step of iref at every corner |
| `make crossings` | Each block's benches, the power-down's too, at the crossings of the ranges (doc/crossings.rst) |
| `make pairs` | Types out the pair netlists of both amplifiers from the size table in scripts/write_pairs.tcl |
| `make hb-wires` | Extracts the band-group-1 core and types out the HB core's wire loads from it (scripts/wire_loads.tcl) |
| `make layout-plot` | Redraws the layout pictures doc/plots/initra_core_layout.png, initra_buffer_layout.png and initra_bias_layout.png |
| `make plots` | Redraws the datasheet's curves from the last sign-off run of each amplifier (needs matplotlib and scikit-rf) |

`.ci/run` installs scikit-rf from PyPI (and ngspice, Magic and Tcl from Debian where they are missing), prints signoff/pending, then runs `make test`. On a clean clone with an empty HOME it passed in 22.6 minutes on the 8 cores of the design machine, 163 minutes of CPU, with 597 tests passed, the four band-group-1 configurations signed off and Initra HB open on its one pending row. `make signoff` starts Initra HB's run once band group 1's has ended its spec stage, so that HB fills the cores that band group 1's fault stage leaves idle (doc/design_notes.rst, "Two sign-off runs side by side"). A machine with fewer cores takes longer in proportion.

## Benches

Every bench drives the inputs from a 100-ohm differential source with 100 fF of pad a side, feeds iref from a 50 uA source with 1 Mohm and 1 pF beside it, drives en and the code pins through 1 kohm, and loads the outputs with 150 fF a side. en follows the supply unless the bench switches it. In the S-parameter runs the 100-ohm differential port is the only termination. Elsewhere a 100-ohm resistor loads the outputs.

Each command bench takes the variant as its one argument (`tclsh benches/sparam.tcl hb`, as signoff/initra_hb.toml gives it) and reads the top cell, the band, the tone, the listed frequencies and the sweeps from scripts/variants.tcl, so one bench serves both amplifiers. The frequencies below are band group 1's; Initra HB's are 6.24 to 8.24 GHz, a tone at 7.2 GHz, a wideband and stage sweep from 1 to 16 GHz and stability to 30 GHz.

| Bench | File | Figures |
|---|---|---|
| sparam | benches/sparam.tcl | Trim pick, S21 minimum and ripple, worst S11, S21 at 4 GHz and at five frequencies, realised boost, f_L and f_H with each stage's peak gain, the first stage's gain at the top of the band, headroom, and from a 1 to 12 GHz sweep S21 at 2.4 GHz and from 5.15 to 5.85 GHz, the 3 dB band edges and the group delay's range in band |
| noise | benches/noise.tcl | Trim pick, NF maximum and minimum, NF at five frequencies, headroom, and the noise-factor terms by group at both ends of the band in the log |
| stability | benches/stability.tcl | mu and mu' over 16 codes with scikit-rf, common-mode poles and step decay over 16 codes |
| dac | benches/dac.sp, benches/dac_post.tcl | Worst-code ratio error of itrim and of ifix, lowest itrim pin voltage |
| function | benches/function.tcl | Trim pick, transient gain at 4 GHz from power-up, power, supply current, M1 against its replica, headroom |
| linearity | benches/linearity.tcl | Trim pick, IIP3 from two tones, IM3 and the fundamental at d1, d2 and the output, each stage's share |
| headroom | benches/headroom.tcl | Vds - Vdsat of M1 and M2 after power-up at codes 0 and 15, M1's current, the drops across the divider's switch and the flips' header, and vg1 after a 10% step of iref |
| standby | benches/standby.tcl | Trim pick, current from vdd from 5 to 10 us after en falls, supply current before the edge, the iref pin and the output DC level on and in standby, each current-setting node at the end |
| wake | benches/wake.tcl | Trim pick, gain at 4.0 GHz before standby and at the end, wake time, each current-setting node before the wake, peaks and overshoot of the iref pin, vg1, M1's current and the supply current at the wake |
| core_dac | benches/core_dac.sp, benches/dac_post.tcl | The extracted core's DAC alone: worst-code ratio error with mismatch |
| buffer | benches/buffer.sp | The extracted buffer alone, driven through 150 ohm a side at d2's DC level, vb3 from one 2 by 1 um sink finger as a diode at 50 uA, into 100 ohm and 150 fF a side: least and greatest differential voltage gain from 3.1 to 4.8 GHz |
| bias | benches/bias.sp | The extracted bias network alone, 50 uA drawn from itrim and ifix, s2p and s2n at 0.7 V, en through 1 kohm: the M2 gate reference at g2p against 6/7 of vdd, its magnitude and sign |
| model | benches/model.tcl | Trim pick, the transistors' S-parameters, stage responses, noise and two-tone IIP3 at two powers, the fitted model card, then the model's IIP3 at 4.00 and 4.01 GHz, its S21 at 4 GHz against the transistors', and S11 and NF of both at 3.1, 4.0 and 4.8 GHz |

Headroom is printed as Vds - Vdsat. Vds comes from nets of initra_lna, and Vdsat from bench-side copies of one M1 replica finger and one M2 replica finger, whose terminals follow the labelled replica nets of initra_bias through voltage-controlled sources that load nothing. The same copy of the M1 finger gives the replica's current for m1_replica_ratio. The noise bench groups the buffer's and the bias network's noise terms by cell, device type and finger size, read from the netlist that it simulates, so the same groups serve schematic and extracted blocks. The linearity bench ramps two tones of -45 dBm each at 3.98 and 4.02 GHz in over 5 ns, reads IM3 by one-bin DFTs over the 50 ns from 10 to 60 ns, and refers IIP3 to the input from the larger IM3 product at the output. The measurements are in scripts/stability.py, scripts/cm_poles.py and the Tcl files of scripts/measure/ (columns, touchstone, wideband, sweeps, currents, transient, intermodulation and noise, which share common.tcl), with their tests in tests/ (a Tcl file's tests in the .test file of the same name).

The common-mode poles come from a matrix-pencil fit of the common-mode step response at d2 at each code, because ngspice's pole-zero analysis returned spurious right-half-plane poles on the whole amplifier (doc/design_notes.rst).

## Drawn blocks

Each block has its own Magic script in layout/, which places the kit's device generators and wires them point to point, with the helpers that all three share in layout/common.tcl. `make layout` writes the three GDS files into build/layout/.

In the core (layout/initra_core.tcl), M1a and M1b are interdigitated common-centroid, each M2 sits in its own deep n-well mirrored about the centre line, the capacitors are mirrored, and the DAC units form one common-centroid row around the reference units with dummies at both ends. The reference's 4.4 kohm cascode resistor and the en pass gate of the cascode bias sit in the DAC's periphery. The core is 330.8 by 124.9 um. Each pair is strapped with its drains to one side and its sources to the other, and every RF net runs point to point to the capacitors beside its devices, so the RF nets carry 17 to 29 fF of wiring.

The buffer (layout/initra_buffer.tcl, 186.1 by 16.0 um) holds M4a and M4b in one row, interdigitated common-centroid in units of two fingers with a dummy at each end, because the two sinks set the halves' currents. M3a and M3b sit at the two ends of the row, mirrored, each with its two gate resistors at its gate. The outputs leave on opposite sides on metal3, 1.1 um wide for 3 mA, and vss runs on metal3 over the row.

The bias network (layout/initra_bias.tcl, 113.0 by 91.3 um) holds the PMOS flips as one array of 76 fingers of 10 um under the hvt header (9 fingers of 40 um), with XMP1 and XMP2 interdigitated common-centroid and XMP3 and XMP5 the same, and a dummy at each end. The replica's fingers are shaped and oriented as the core's M1 and M2, with XMR2 in its own isolated p-well on rm2. The seven divider units lie in one row in one orientation with a dummy unit at each end and the switch at the foot. XMB3 sits in the middle of the bleed sinks, whose 80 fingers are interdigitated about it. The three 30 by 30 um MIM capacitors take about 30% of the area. The top cell labels vg1, vg2, vg2_foot, vdd_bias, rd1, rs1, rm2 and rs2, because the benches read them on the extracted netlist.

![Drawn core](doc/plots/initra_core_layout.png)

![Drawn buffer](doc/plots/initra_buffer_layout.png)

![Drawn bias network](doc/plots/initra_bias_layout.png)

## Departures from the plan

These follow from simulation, and each is in doc/design_notes.rst with its cause.

- A bleed sink of 2 mA under each M2, mirrored from the buffer reference, gives the CS stage the current that its noise and linearity need while M1 runs at the match's current (about 1.1 mA at the tt pick).
- M2 carries 20 ohm of source degeneration, which the plan had ruled out for noise, because a smaller Rq2 did not reduce the CS stage's IM3.
- The follower is small (22.5 um at 3 mA) and runs at a high overdrive, so its gm barely moves over the output swing.
- The M2 gate is 6/7 of vdd from a res_high_po divider, not a PMOS-fed reference, because M2 keeps 0.9 V above Vdsat and the feed lost saturation at ss_hot.
- The replica is 1/5 (ten fingers of M1 and of M2), because with five fingers its mismatch moved the trim pick by nearly two codes.
- Cc is 650 fF, L1 13 nH with only a 10 fF MIM at d1 (the drawn core's wiring gives the rest), L2 4.5 nH and Ls 4 nH.
- The model adds an input shunt inductance (the input is a parallel resonance of Ls with the gate and pad capacitance) and an output capacitance to the plan's conductance, capacitance and resistance. Its output inverts, as the amplifier's does.
- The model's transconductance is (v_ip3/2) tanh(2 v / v_ip3), which has the plan's cubic term and saturates, because the bare cubic folds back above v_ip3/2.
- The model bench reads the cubic term from two tones at 4.00 and 4.08 GHz at two powers 10 dB apart and requires IM3 to rise 3 dB a dB. Each tank is fitted to its own stage and a_0 to the mean of S21 in dB across the band.
- The PMOS flips of the bias network sit under an hvt header that en opens, and their gates are pulled to vdd in standby. The plan's switches alone left the whole supply across the lvt copies, whose leakage reached 0.85 uA at ff and 85 C. The header is the one switch at a top end. It feeds the diodes and their copies alike, so its drop of at most 6.5 mV enters no ratio.
- The wake bench starts from the operating point with en high, the settled on state, rather than from a power-up, because at the tone's step a power-up would take a quarter of the bench's time. The function bench still starts from power-up.
- The function bench steps at 20 points a cycle of its tone (12.5 ps at 4 GHz) with KLU and reads its tone 300 ns after the ramp, which cuts its steps from 155k to 42k. Its gain reads 0.12 dB below a 4 ps step at tt and within 0.1 dB of S21 at 4 GHz.
- Initra HB places f_H above its band (9.3 to 9.9 GHz, L2 2.0 nH) and f_L at 6.5 to 6.75 GHz, where the plan put f_H near 8.5 GHz and f_L near 6.9 GHz. The plan's tuning gave 4.6 to 5.3 dB of ripple, and f_L near 6.9 GHz, which takes 0.4 dB off NF at ss_hot, left the ripple at 3.7 to 4.3 dB.
- Initra HB's M2 carries 5 ohm of degeneration, not 20 ohm, because the first stage gives only 12 to 13 dB at 8.24 GHz and M2's noise counts more there. Its IIP3 stays above -11.3 dBm on the transistors.
- The HB core's wire loads are the band-group-1 core's extracted wiring, coupling capacitors included, rather than one estimate a net, and its M1 has 44 fingers with Cc of 1.15 pF to centre the trim pick.

## Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/design_notes.rst: the design failures met, with cause and fix.
- doc/crossings.rst: the runs at the crossings of the ranges.
- doc/datasheet.rst: the datasheet of both amplifiers, with its generated tables in doc/datasheet_figures.rst.
- doc/model_sweeps.rst: the model's IIP3, compression and two-tone spectrum across the band (generated by `make model-sweeps`).
