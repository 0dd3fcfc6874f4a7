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
command of `make size`, run on this machine on 2026-12-25 at 21:37 UTC in
about 80 s of wall time, with the calibration table of section 6.

The design that the run chose is given in the following table.

| Part | Value |
|---|---|
| a1, full scale (refp - refn) | 1/4, 0.247 V |
| input common mode | VDD/2 |
| output common mode (vcmo) | 0.481 VDD, 0.519 V at ss_lv |
| vcmi | 0.20 V |
| unit capacitor | 4.85 um by 4.85 um MIM, 50.0 fF at tt |
| Cs, Ci per side | 15 and 60 units (0.75 and 3.00 pF at tt) |
| CMFB sense and refresh capacitors per side | 3 and 2 units |
| int2 load per side | Cs2 = 0.375 pF (the benches take eight units), 20 fF of wiring, switches of the S1 finger |
| OTA current (tail 203 uA, output branches 2 x 40.7 uA, bias 30 uA) | 314 uA |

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
switch, both of the size given. The dummies have their drain and source on
one node, so they take back the channel charge that the switch leaves
there when it opens.

| Switch | Gate | Device | Fingers | Dummy |
|---|---|---|---|---|
| S1 | p1 | nfet_03v3_nvt, L = 0.5 um | 4 | |
| S2 | p1e | nfet_01v8_lvt, L = 0.35 um | 5 | |
| S3 | p2 and d or db | nfet_03v3_nvt, L = 0.5 um | 38 | 19 on p2b at the bottom plate |
| S4 | p2e | nfet_01v8_lvt, L = 0.35 um | 22 | 11 on p2eb at the summing node |
| CMFB | p1 and p2 | nfet_03v3_nvt, L = 0.5 um | 1 | 2 on p1b at vcmfb |
| int2 input | p1, p2, p1e | as S1 | 4 | |

The folded-cascode OTA is given in the following table. The input pair is
made of quads of 4 um by 0.5 um units, and every other device of 2 um
fingers.

| Device | Role | L (um) | Fingers | Current |
|---|---|---|---|---|
| M1 | PMOS input pair, gm/ID 13 at ss_lv | 0.5 | 13 quads | 101 uA per side |
| M0 | PMOS tail, on vbpt | 2 | 284 | 203 uA |
| M2 | NMOS sink, 27 of 28 fingers on vcmfb | 2 | 28 per side | 142 uA per side |
| M3 | NMOS cascode | 0.5 | 27 per side | 40.7 uA per side |
| M4 | PMOS cascode | 0.5 | 28 per side | 40.7 uA per side |
| M5 | PMOS load, on vbp | 2 | 57 per side | 40.7 uA per side |

The bias is fed from ibias (10 uA) into the vbn diode, which sits under a
cascode on vbnc, so that it runs at the fold node's VDS as the sinks do and
the SC CMFB's reference (the ibias node) is the sinks' own. Four branches
at half of ibias feed the vbp diode of the loads, cascoded on vbpc so that
it runs at the loads' VSD, the vbpt diode of the tail, which sits over a
replica of the input pair with its gate at ground so that it runs near the
tail's VSD, and the two cascode diodes. The vbnc diode is one 0.55 um
finger at L = 2 um and the vbpc diode one 1.40 um finger at L = 1 um, on a
10 nm grid, sized at ss_lv with the cascodes' body effect and, for the
PMOS cascode, the lower current it carries at the output's top.

## 2. Procedure

The tool takes the steps of the plan in order. Every choice and its reason
are written to the sizes file, and the main ones are given here.

1. **Cs** is the least whole number of units whose kT/C (both phases and
   halves, in band) takes no more than the noise share (0.3) of the
   noise target squared, at the corner of least unit capacitance for its
   temperature. At ff_hv the MIM sits at its low corner (42.8 fF a unit),
   and 14.35 units are needed, so Cs takes 15. At a share of 0.36 no OTA
   met the noise target together with the calibrated settle time, and of
   0.3 and 0.25 the larger share needs less current (323 against 377 uA
   in sizing runs of 2026-12-25), so the share is a designer's choice
   written beside it in the targets.
2. **a1 and full scale** come from a difference-equation run of the ideal
   loop (int2 coefficient 0.5, feedback 2 a1 a2, 16384 samples, 17 cycles).
   The stack's range at ss_lv runs from 0.426 to 0.613 V a side, because
   the sink, the NMOS cascode, the PMOS cascode and the load each keep
   their saturation voltage plus 50 mV. vcmo sits at its centre, as a
   share of VDD (0.481), and the range gives up the 10 mV common-mode
   window of the cm_error row at each end. The full scale is the rest
   (0.168 V) over the peak first state at -6 dBFS, and the largest a1
   whose full scale reaches the floor of 0.22 V is kept. a1 = 1/2 and 1/3
   give 0.123 V and 0.185 V, so a1 is 1/4 with a peak state of 0.678
   times the reference and a full scale of 0.247 V. The loop stays stable
   up to 0.95 of full scale.
3. **Ci** is Cs/a1, an exact unit ratio. The unit is the drawn unitcap,
   whose bottom plate adds 2.4 % to the unit.
4. **vcmi** is the lowest level, on a 10 mV grid, that keeps the summing
   node 50 mV above ground where S4 closes, because the NMOS top-plate
   switches then have the most overdrive. There the bottom plate steps by
   up to the full scale, and the top plate and summing node share the
   step with Cin and with Ci in series with the output load, so the
   summing node falls by FS Cs/(Cs + Cin + Ci CL/(Ci + CL)), 0.143 V at
   ss_lv. Where S4 opens, its half-size dummy on p2eb takes back the
   channel charge that it leaves on the summing node. Cin and CL come from
   the OTA, so the search runs first with the output held and again at
   the vcmi of the OTA it chose, until vcmi no longer moves (0.1 V, then
   0.2 V). The tail allows up to 0.30 V. S3 gets a half-size dummy on
   p2b at the bottom plate, because with both plates of Cs floating after
   S4 has opened, S3's charge pulled the top plate under ground.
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
   leaves the NMOS cascode at 0.5 um. The settle times are held after
   the calibration table's factor (bench over prediction, section 6), at
   10 ns over 1.05 (the table check's 5 %), 9.52 ns, and the switches' Ron
   limits take the same calibrated target. The gain margin is 49 dB: the
   gain model reads 1.0 to 3.2 dB under the dcgain bench, and at the
   output's extremes the cascodes sit at their drops.
7. **Common mode.** The vcmfb fingers take up what the mirrors leave over.
   The sizing predicts the static error from each mirror's drain bias
   against its diode's, with the current ratio integrated from gm/ID over
   gm/gds in the tables, and a design whose error with every sink finger
   on vcmfb exceeds 7 mV (0.7 of the 10 mV window) at any corner is
   rejected. The share starts at half the sink and grows until the error
   fits (27 of 28 fingers). The sense capacitors are the fewest, three at
   least, that keep one time constant of the continuous common-mode loop
   in the window, because the refresh sets the level once a cycle. Three
   units hold the charge of the CMFB switches that the two-finger dummy
   leaves over (about 8 mV at ff_hv on one unit, in variant runs of the
   supply bench) under 3 mV. Where the noise target needs more load on the
   output, more sense units are taken. The refresh capacitors are half
   the sense capacitors, two at least.
8. **Bias.** The vbnc and vbpc diodes are sized at ss_lv for the
   cascodes' VGS at their own VSB (the sink's and the load's drop), read
   from the id_w_body rows of the tables, and the vbpc diode also for the
   PMOS cascode's lower current at the output's top, where its VSD is its
   own drop. The vbnc diode errs low and the vbpc diode high, each within
   10 nm of width.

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
- **Load** takes the drain junctions of the fingers on the output and the
  fold node, from the cj_area and cj_perim rows at the output's centre and
  the sink's drop, and the fold pole takes the fold node's.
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

The predicted rows at each corner are given in the following table. The
settle rows are the model's own figures, and the calibrated row is what
the table expects of the settle bench. Area and offset are stretch rows
and are predicted to miss.

| Row | Limit | Margin | tt | ss_lv | ff_hv |
|---|---|---|---|---|---|
| ota_gain (dB) | 46 min | 49 min | 50.5 | 49.7 | 49.9 |
| settle, model (ns) | 11 max | | 8.90 | 10.05 | 8.09 |
| settle, calibrated (ns) | 11 max | 9.52 max | 7.73 | 9.50 | 7.59 |
| settle in p1, model (ns) | 11.55 max | | 7.89 | 8.85 | 7.15 |
| coef (%) | -2 to 2 | within 1 | -0.40 | -0.44 | -0.44 |
| noise (uVrms) | 60 max | 53 max | 42.4 | 38.1 | 47.1 |
| sndr (dB) | 60 min | | 54.6 | 54.7 | 54.5 |
| current (uA) | 600 max | 450 max | 314 | 314 | 314 |
| area (um2) | 30000 max | | 34906 | 34906 | 34906 |
| offset (mV, 3 sigma) | -5 to 5 | | 5.12 | 5.09 | 5.15 |
| phase margin (degrees) | | 60 min | 72.0 | 72.2 | 71.6 |
| cm_error, static part (mV) | -10 to 10 | | 4.9 | 2.5 | 6.9 |
| summing_floor where S4 closes (mV) | 50 min | | 64 | 57 | 72 |

Settle at ss_lv sits at the calibrated margin because the tail is the
least that meets it. Noise is worst at ff_hv, where the MIM is at its low
corner and the NMOS noise factor is highest. The sndr row adds the
predicted noise to the ideal loop's own noise and distortion. The ideal
loop reaches 54.9 dB (54.6 to 55.5 dB over eight tones of 17 to 43
cycles, power average), so the row is a predicted miss whatever int1
does, as design review DR9 found.

## 4. Faults

The predicted effect of each fault of the plan at ss_lv is given in the
following table. The other corners are in the predictions file.

| Fault | Judged by | Nominal | Faulted | Verdict |
|---|---|---|---|---|
| switch_w_div8 | spec:settle | 10.05 ns | 25 ns (4.5 ns sampling leaves 7.6 % of the step) | caught |
| open_fb_unit | spec:coef | -0.44 % | +0.41 % (one of 60 units open, +0.85 %) | predicted miss |
| open_fb_unit | lvs | | an unconnected capacitor | caught |
| early_phase_swapped | spec:coef | -0.44 % | -0.006 % (S1 step 4.3 mV per V of input) | predicted miss |
| ln_eps_inverted | check-predict | 10.00 ns | -10.00 ns, rejected by t_settle | caught |
| cin_dropped_from_beta | check-predict | beta 0.744 | 0.800, and beta_divider reads 91 % high | caught |
| tiler_bottom_plate_flipped | check-layout | -0.44 % | -0.45 % (91 fF on the summing node) | caught by the layout check only |
| guard_segment_removed | check-layout | | an open ring | caught |

switch_w_div8 is predicted to be caught at every corner. The two
coefficient faults stay inside the row at every corner. They stay as
predicted misses, and the design is not changed to show them.

## 5. Limits of the predictions

- The static common-mode error takes each mirror's drain bias from the
  plan, and it leaves out how the output's level moves the current that
  the vcmfb fingers must take up. The settle bench's large steps read the
  common mode 15 to 25 mV higher than the supply bench's small ones.
- The CMFB switches' charge is not modelled; its share of the window is
  set from variant runs of the supply bench.
- vcmi takes the closing edge with the charge shared at once. The settle
  bench's lowest summing node reads 19 to 38 mV over the prediction (the
  sign-off run of 2026-12-25 21:38 UTC).
- The sampled OTA noise takes one pole for the loop, and the p1 recovery
  takes the kick as charge shared at once. The settle times are held to
  the bench through the calibration table.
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

The table comes from the sign-off run of 2026-12-25 at 21:21 UTC on the
schematic. The design was sized from the tables of the runs before it
until one more pass moved it by no more than one step of the tail, and
its entries are given in the following table.

| Corner | Predicted (ns) | Measured (ns) | Factor |
|---|---|---|---|
| tt | 8.94 | 7.76 | 0.868 |
| ss_lv | 10.09 | 9.53 | 0.945 |
| ff_hv | 8.12 | 7.62 | 0.939 |

The committed design is the one that the sizing makes from this table.
It is one tail step (two fingers) away from the design that the run
measured, and the sign-off run of 21:38 UTC on it reads 7.68, 9.49 and
7.55 ns, 0.99 of the table's figures. The extracted capacitances of the
summing, fold, output and tail nets are to join the table once a tile
exists.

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
