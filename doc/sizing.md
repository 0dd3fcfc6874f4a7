# int1 sizing

## 1. Design

`gopsat size` (`make size`) chooses the whole of int1 from the design
targets in `design/int1.tcl`, the corners and limits of
`signoff/int1.limits.toml` and the device tables, and writes
`design/int1.sizes.tsv` (every value, each with its reason) and
`design/int1.predict.tsv` (every row and fault at every corner). Both files
start with a generator line and repeat byte for byte. A target that cannot
be met stops the tool with the row, the corner and the best value found,
and nothing is written.

The figures in this datasheet come from `tclsh bin/gopsat size`, the
command of `make size`, run on this machine on 2026-12-25 at 11:52 UTC in
42.7 s of wall time.

The design that the run chose is given in the following table.

| Part | Value |
|---|---|
| a1, full scale (refp - refn) | 1/4, 0.276 V |
| input and output common mode | VDD/2 |
| vcmi | 0.11 V |
| unit capacitor | 4.85 um by 4.85 um MIM, 50.0 fF at tt |
| Cs, Ci per side | 12 and 48 units (0.60 and 2.40 pF at tt) |
| CMFB sense and refresh capacitors per side | 3 and 2 units |
| int2 load per side | Cs2 = 0.30 pF, 20 fF of wiring, switches of the S1 finger |
| OTA current (tail 204 uA, output branches 2 x 40.7 uA, bias 25 uA) | 311 uA |

The phases of one 25 ns period are given in the following table. Every
edge takes 50 ps, and the windows end one edge before the early phase
falls.

| Phase | Rises | Falls |
|---|---|---|
| p1 | 0 | 12.0 ns |
| p1e | 0 | 11.6 ns |
| p2 | 12.5 ns | 24.5 ns |
| p2e | 12.5 ns | 24.1 ns |

The integration window (p2 rising to p2e falling) and the recovery window
(p1 rising to the fall of int2's p1e) are both 11.55 ns.

The switches are given in the following table. Each is a row of
swfinger cells of 2 um width. S3 is a d (or db) switch in series with a p2
switch, both of the size given.

| Switch | Gate | Device | Fingers |
|---|---|---|---|
| S1 | p1 | nfet_03v3_nvt, L = 0.5 um | 4 |
| S2 | p1e | nfet_01v8_lvt, L = 0.35 um | 3 |
| S3 | p2 and d or db | nfet_03v3_nvt, L = 0.5 um | 34 |
| S4 | p2e | nfet_01v8_lvt, L = 0.35 um | 15 |
| CMFB | p1 and p2 | nfet_03v3_nvt, L = 0.5 um | 1 |
| int2 input | p1, p2, p1e | as S1 | 4 |

The folded-cascode OTA is given in the following table. The input pair is
made of quads of 4 um by 0.5 um units, and every other device of 2 um
fingers.

| Device | Role | L (um) | Fingers | Current |
|---|---|---|---|---|
| M1 | PMOS input pair, gm/ID 11 at ss_lv | 0.5 | 7 quads | 102 uA per side |
| M0 | PMOS tail | 2 | 286 | 204 uA |
| M2 | NMOS sink, 3 of 29 fingers on vcmfb | 2 | 29 per side | 143 uA per side |
| M3 | NMOS cascode | 0.5 | 27 per side | 40.7 uA per side |
| M4 | PMOS cascode | 2 | 109 per side | 40.7 uA per side |
| M5 | PMOS load | 2 | 57 per side | 40.7 uA per side |

The bias branch is fed from ibias (10 uA) into the vbn diode. Three
branches at half of it feed the vbp diode and the cascode diodes. The
vbnc diode is a 0.5 um wide finger at L = 1 um, and the vbpc diode three
0.5 um fingers at L = 1 um, the nearest of the lengths and finger widths to
the VGS the cascodes need. The vbnc diode misses its VGS by 41 mV, inside
the 50 mV margin of the sink.

## 2. Procedure

The tool takes the steps of the plan in order. Every choice and its reason
are written to the sizes file, and the main ones are given here.

1. **Cs** is the least whole number of units whose kT/C (both phases and
   halves, in band) takes no more than the noise share (0.36) of the
   noise target squared, at the corner of least unit capacitance for its
   temperature. At ff_hv the MIM sits at its low corner (42.8 fF a unit),
   and 11.96 units are needed, so Cs takes 12.
2. **a1 and full scale** come from a difference-equation run of the ideal
   loop (int2 coefficient 0.5, feedback 2 a1 a2, 16384 samples, 17 cycles).
   The full scale is the ss_lv output swing over the peak first state at
   -6 dBFS, and the largest a1 whose full scale reaches the floor of
   0.22 V is kept. The swing at ss_lv is 0.188 V, because the sink, the
   NMOS cascode, the PMOS cascode and the load each keep their saturation
   voltage plus 50 mV. a1 = 1/2 and 1/3 give 0.138 V and 0.207 V, so a1 is
   1/4 with a peak state of 0.678 times the reference. The loop stays
   stable up to 0.95 of full scale.
3. **Ci** is Cs/a1, an exact unit ratio. The unit is the drawn unitcap,
   whose bottom plate adds 2.4 % to the unit.
4. **vcmi** is the lowest level that keeps the summing node 50 mV above
   ground after it drops by FS Cs/(Cs + Ci) when S4 closes, because the
   NMOS top-plate switches then have the most overdrive. The tail allows
   up to 0.30 V.
5. **Switches.** Each position tries the lvt NMOS, the lvt PMOS, a
   transmission gate and the native NMOS, each with the fewest fingers
   (up to 64) that meet its Ron limit at every level and corner with
   ron_switch. A type is rejected when its off current or its channel
   charge exceeds its limit, and of the rest the type of least gate area is
   kept. The limits are given in the following table.

   | Switch | Ron limit | Off current | Charge |
   |---|---|---|---|
   | S1, S2 | half of the path that samples to 1e-4 within the settle target | S1 against S3 at 2e-4 of full scale | S2: output step within the margin |
   | S3, S4 | a quarter (S3) and half (S4) of 15 % of the settle target as RC with Cs | S3 against the chosen S1 | S4: output step within the margin |
   | CMFB | refresh within the window to 1e-3 | into the CMFB node | step on the refresh capacitor within the margin |

   The lvt NMOS and the transmission gate cannot reach S1's limit at
   mid-rail at ss_lv even with 64 fingers, so S1 and S3 are native. The
   native device leaks 2.2 uA at vcmi, so S2 and S4 are lvt NMOS.
6. **OTA.** For every input gm/ID (11 to 14) and every length of the
   sources, NMOS cascodes and PMOS cascodes (0.35, 0.5, 1 and 2 um), the
   tail current is scanned in steps of about 15 % and then bisected to the
   least that meets settle, noise and the phase margin at every corner.
   The sources mirror the bias diodes at their gm/ID, so the currents are
   whole fingers of the bias branch. Of the designs that meet the gain and
   the current target, the one of least gate area is kept. A long NMOS
   cascode gives gain but puts its gate capacitance on the fold node,
   whose pole is in the loop. With all three lengths at 2 um, as an
   earlier sizing with no stability target chose, the loop rang in an
   int1 transient, so the phase margin of 60 degrees is a target. It
   leaves the NMOS cascode at 0.5 um, and gm/ID 11 needs the least gate
   area. No design met the earlier gain margin of 52 dB with it on the
   gain model, so the gain margin is 49.5 dB, 3.5 dB over the row.

The OTA's figures at each corner come from these models.

- **Phase margin** is taken at the unity-gain frequency of the worse of
  the p1 and p2 loops with the dominant pole alone, less the phase of the
  fold node's pole there. The fold node holds the NMOS cascode's gate
  capacitance and the overlaps of the input pair and the sink. The load
  node takes no pole, because the PMOS loads' gates are fixed and no
  differential signal passes through it.
- **Gain** is gm1 times the output resistance at each of nine output
  levels across the swing, the least kept. The sink and load sit at their
  designed drops, and each cascode takes the rest of the way to the
  output, so gm/gds is read at each device's own drain bias from the
  tables (VDS = 0.15, 0.25, 0.4 and 0.6 V).
- **Settling in p2** is slewing at min(I1, I2) until the OTA input is
  back within ID/gm, then settling into 0.1 % of the per-side step with
  tau_amp plus the switch path RC. The step is the largest bottom-plate
  move, full-scale input against the opposite DAC level.
- **Recovery in p1** starts from int2's kick, Cs2 times the peak state
  plus int2's opposite DAC level (69 fC per side at tt), and uses the
  loads of p1 (Cs2 and the refresh capacitors added).
- **Noise** is the root sum of kT/C, the OTA's white noise stored on Ci
  and its flicker noise from fs/16384 to fs/(2 OSR). The white density
  takes each device's thermal noise factor from the tables (about 0.9 for
  the lvt PMOS and 1.7 to 2.7 for the lvt NMOS), and its noise band uses
  tau_noise, which check-predict holds against ngspice `.noise` within 2 %
  (cases amp_noise and amp_noise_cin).
- **Coefficient** is the finite-gain error 1/(beta Av) at the least gain.
- **Offset** is three sigma of VTH mismatch of the pair, sinks and loads,
  with the Pelgrom coefficients of the kit's global model parameters,
  each referred to the input by its gm.
- **Area** is the cell boxes of the capacitor arrays (each with a ring of
  dummies) and of every finger and quad, the fingers widened by their L,
  times a routing factor of 2.

## 3. Predicted rows

The predicted rows at each corner are given in the following table. Each
design margin of the targets is met at its worst corner. Area and offset
are stretch rows and are predicted to miss.

| Row | Limit | Margin | tt | ss_lv | ff_hv |
|---|---|---|---|---|---|
| ota_gain (dB) | 46 min | 49.5 min | 52.3 | 51.6 | 50.0 |
| settle (ns) | 11 max | 9 max | 7.98 | 8.97 | 7.26 |
| settle in p1 (ns) | | 9 max | 6.99 | 7.85 | 6.34 |
| coef (%) | -2 to 2 | within 1 | -0.32 | -0.35 | -0.43 |
| noise (uVrms) | 60 max | 53 max | 47.4 | 42.8 | 52.5 |
| sndr (dB) | 60 min | | 54.6 | 54.7 | 54.5 |
| current (uA) | 600 max | 450 max | 311 | 311 | 311 |
| area (um2) | 30000 max | | 34941 | 34941 | 34941 |
| offset (mV, 3 sigma) | -5 to 5 | | 6.76 | 6.72 | 6.80 |
| phase margin (degrees) | | 60 min | 77.6 | 78.2 | 76.7 |

Settle at ss_lv sits at the margin because the tail is the least that
meets it. Noise is worst at ff_hv, where the MIM is at its low corner and
the NMOS noise factor is highest. The sndr row adds the predicted noise to
the ideal loop's own noise and distortion. The ideal loop reaches 54.9 dB
(54.6 to 55.5 dB over eight tones of 17 to 43 cycles, power average), so
the row is a predicted miss whatever int1 does, as design review DR9 found.

## 4. Faults

The predicted effect of each fault of the plan at ss_lv is given in the
following table. The other corners are in the predictions file.

| Fault | Judged by | Nominal | Faulted | Verdict |
|---|---|---|---|---|
| switch_w_div8 | spec:settle | 8.97 ns | 25 ns (3.1 ns sampling leaves 2.4 % of the step) | caught |
| open_fb_unit | spec:coef | -0.35 % | +0.72 % (one of 48 units open, +1.06 %) | predicted miss |
| open_fb_unit | lvs | | an unconnected capacitor | caught |
| early_phase_swapped | spec:coef | -0.35 % | +0.19 % (S1 step 5.4 mV per V of input) | predicted miss |
| ln_eps_inverted | check-predict | 8.93 ns | -8.93 ns, rejected by t_settle | caught |
| cin_dropped_from_beta | check-predict | beta 0.755 | 0.800, and beta_divider reads 91 % high | caught |
| tiler_bottom_plate_flipped | check-layout | -0.35 % | -0.35 % (73 fF on the summing node) | caught by the layout check only |
| guard_segment_removed | check-layout | | an open ring | caught |

switch_w_div8 is predicted to be caught at tt and ss_lv and to miss at
ff_hv, where an eighth of S1 and S2 still samples in time. The two coefficient
faults stay inside the row at every corner. They stay as predicted misses,
and the design is not changed to show them.

## 5. Limits of the predictions

- The phase margin leaves out the junction capacitance of the fold and
  output nodes, which lowers the margin. The dcgain bench prints the
  simulated margin of both loops, and the predictions datasheet compares
  the two.
- The tables are taken at VSB = 0 for gm/ID, so the cascodes' body effect
  is left out, and the cascode bias diodes are sized without it.
- Junction capacitances are not in the tables, so the drains of the
  cascodes load the output and fold nodes more than the model holds.
- The sampled OTA noise takes one pole for the loop, and the p1 recovery
  takes the kick as charge shared at once. Both are to be held against the
  settle and noise benches.
- The offset leaves out the mismatch of the switches' charge.

## 6. Calibration table

The sizing's settle time reads under the settle bench's worst-of-five
figure, so the bench's figure at each corner is kept beside the prediction
in `design/int1.calibration.tsv`. The sizing reads only this committed
table, never a run folder or an extraction, so `make test` sizes the same
design on a clean clone. `gopsat calibrate` writes it from a sign-off run's
`spec/values.csv` (by default `build/signoff/int1/spec/values.csv`) and
`design/int1.predict.tsv`, one entry per corner and figure. The file is
written under a temporary name and read back before it replaces the old
one, so a failed write leaves the old table.

The columns of the table are given in the following table. The factor
measured/predicted of each entry is what the sizing takes from it.

| Column | Content |
|---|---|
| corner | tt, ss_lv or ff_hv, every corner of the limits file for each figure |
| figure | the bench figure, settle.ts_ns |
| predicted | the sizing's prediction when the run was made |
| measured | the bench's figure in that run |
| unit | the unit of both figures |
| netlist | schematic, or layout for the extracted netlist, as the sign-off names it |
| run | the run that measured the figure, as "sign-off run of YYYY-MM-DD HH:MM UTC" (`--run`, or the values file's time) |

The first table comes from the sign-off run of 2026-12-25 at 17:35 UTC on
the schematic, kept in `tests/fixtures/spec_values.csv`. Its entries are
given in the following table.

| Corner | Predicted (ns) | Measured (ns) | Factor |
|---|---|---|---|
| tt | 7.98 | 11.24 | 1.41 |
| ss_lv | 8.97 | 25 | 2.79 |
| ff_hv | 7.26 | 9.84 | 1.35 |

At ss_lv the bench never entered the band in that run and printed the
full clock period, so this factor is a lower bound and not a measured
ratio. The extracted capacitances of the summing, fold, output and tail
nets are to join the table once a tile exists.

`gopsat calibration check` runs after `signoff run` in `.ci/run` and fails
CI when the table no longer holds. It prints one line per entry with the
table's and the fresh figure, the current and the table's prediction and
both ratios, and ends with `CALIBRATION PASS` or `CALIBRATION FAIL`. A
missing or garbled table, values file or predictions file fails the check.
The faults that fail an entry are given in the following table.

| Fault | Condition |
|---|---|
| MISS | the fresh figure lies more than 5 % from the table's measured figure |
| STALE | the current prediction lies more than 5 % from the table's, because the design changed after the run |
| NO FRESH FIGURE | the run did not measure the entry's figure at its corner |
| NO ENTRY | the run measured the figure where the table holds no entry for it |
| NO PREDICTION | the predictions file has no row for the entry |
| NETLIST, UNIT, PREDICTED UNIT | the run used another netlist than the entry, or the run or the predictions file gives another unit |

A table that fails is written again from the run that the check read, with
`gopsat calibrate`, and committed with the design it was measured on.
