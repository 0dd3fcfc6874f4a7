# int1 testbenches

## 1. Design

`gopsat netlist` (`make netlist`) writes `netlist/ota.spice` and
`netlist/int1.spice` from `design/int1.sizes.tsv`, and `gopsat bench`
(`make bench`) writes the testbenches in `bench/`. Both name their generator
in their first line, and `make views` writes them again under `build/`,
where signoff's rebuilt check holds the committed files equal to them.

The OTA is the folded cascode of the sizing. Its input pair is made of
repeated quad cells, every other device is one kit transistor whose
fingers `m` counts, and its common-mode control is the gate port vcmfb.
int1 holds both sampling halves, the switched-capacitor CMFB and the OTA.
Every switch is a row of repeated swfinger cells, and every capacitor a row
of repeated unitcap cells with its bottom plate on the input side. The ports
are those of the plan, in its order, and are given in the following table.

| Cell | Ports |
|---|---|
| ota | inp inn outp outn vcmfb ibias vdd vss |
| int1 | vinp vinn outp outn refp refn d db vcmi vcmo ibias p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss |

The p side samples vinp on Cs, and its summing node (sump) is the OTA's inn,
so Ci of the p side closes the loop from outp. d puts refp on the p side in
p2, so the output steps by a1 ((vinp - vinn) - Vdac) with Vdac = +FS for d
high. S3 is a p2 switch in series with a d switch to one reference and a db
switch to the other. S3's and S4's half-size dummies sit on p2b and p2eb,
and the CMFB's two-finger dummy on p1b. The CMFB's refresh capacitors join
the output and vcmfb in p1 and are charged between vcmo and the sink bias
(ibias, the gate of the cascoded vbn diode) in p2. vcmo is a share of VDD
(0.481), the benches' `{vcmo*vdd}`, and the outputs start there.

Each bench is a signoff deck with a title line, fed from {vdd}, whose
figures are printed as `name = value`. The short forms run in CI, and the
long forms (finer steps, more points or cycles) run with `make spec-long`.
Every int1 bench carries int2's input branch on both outputs as int2 will
build it: Cs2 of eight kit MIM units with 20 fF of wiring, whose bottom plate
samples int1's output in p1 and goes to int2's DAC level in p2, opposite to
int1's output, and whose top plate is held by a p1e switch and taken to
int2's summing node in p2. Its switches are four native fingers of the S1
type.

## 2. Benches

The benches are described in the following table.

| Bench | Cell | Measurement | Figures |
|---|---|---|---|
| dcgain | ota | One OTA copy per output point, held by a differential servo and by a common-mode servo that sets vcmfb to the sink bias plus the output common mode less vcmo, as int1's SC CMFB holds it in steady state, both through 1 GOhm and 1 F; gain from .ac at 10 Hz. Two more copies close the p1 and p2 loops of int1 with kit capacitors and switches, and double injection gives their loop gain. The OTA's nets at the two peaks are written after the operating point, and a post takes VDS - VDSAT of every current source and cascode from them. | gain_db (least of the points), gain_db_low, _mid, _high, pm_p1_deg, pm_p2_deg, ugf_p1_mhz, ugf_p2_mhz, cm_offset_mv, vds_margin_mv and the least of each kind of device |
| settle | int1 | Five starting states each way (nine in the long form) across the output range of +-peak, each stepped by the full-scale input against the opposite DAC level, upward from -peak to peak less the step and downward as its mirror. For each start, two cycles with Vin = Vdac hold the state and leave the bottom plates at the opposite DAC level, int2's DAC level is opposite to the start, and a second run stretches only the measured cycle to 500 ns a phase. The runs start from .ic two cycles before the measured one, not from int1's steady state. The starts are listed in `bench/settle_FORM.tsv`. | ts_ns, ts_p1_ns and ts_p2_ns, each the worst over the starts, the start and end of the worst (ts_from_mv, ts_to_mv), vocm_err_mv, vocm_low_mv, vocm_high_mv, vsum_min_mv, and in the long form every start's own figures |
| coef | int1 | Seven input levels (thirteen in the long form), each with d high and d low, every fitted step from the same state; a least-squares line step = k (Vin - Vdac) + c per decision | err_pct, the worse of err_in_pct and err_dac_pct; err_high_pct, err_low_pct, k and c per decision, offset_mv |
| noise | int1 | The switch loops' sampled noise from static .noise runs of int1 in p1 and p2 across Cs, with each loop's noise set to 4kT R. The OTA's white part from a clocked transient of 256 cycles (1024 in the long form) with trnoise currents at the outputs, sized from an OTA-alone .noise, read across Ci at the end of p1. Its flicker from fs/16384 to 625 kHz. | vn_uvrms, vn_white_uvrms, vn_flicker_uvrms, the switch and OTA parts |
| supply | int1 | Zero input with alternating decisions, as the loop idles, ten settling cycles and eight averaged (twenty and forty in the long form) | idd_ua, ivdd_ua, ibias_ua |

The settle band is 124 uV, 0.1 % of the full-scale output step (a1 2 FS =
0.1235 V), around the stretched run's value at the end of the same window.
An output that is still outside the band when its window ends is printed as
the full period, 25 ns. Each start's clocked run also gives the output
common mode against vcmo. vocm_err_mv is its mean over the last 1 ns before
p2e falls, so that S4's kick at that edge is left out, and it is the worst
start's by magnitude. vocm_low_mv and vocm_high_mv are its extremes over
the measured cycle. vsum_min_mv is the lowest of both summing nodes and
both Cs top plates over the measured cycle, which ends at the next p1 edge
and so holds both edges of p2. These nodes are read by their schematic
names (xdut.sump, sumn, tpp, tpn), so int1's layout must label them.

The coef bench reads the input path's error as k/(Cs/Ci) - 1, the worse of
the two decisions. The DAC path's gain is the difference between the
decisions' steps at zero input over twice the reference, which is
(k_high + k_low) Vref + c_low - c_high, so a DAC step unequal to the input
step shows as c apart between the decisions. err_pct is the worse path by
magnitude, and the mean of c is printed as the offset. A wrong sign of k,
or of the difference between the decisions, prints a failing figure (about
-200 %). No error is divided by a step.

The dcgain bench's headroom covers the tail, the sinks on the bias, the
sink fingers on vcmfb, the PMOS loads and both cascodes, on both sides, at
the low and high points (the differential peak state either way). The
post reads VGS, VDS and VSB of each device from the nets that the deck
writes, so it serves an extracted netlist whose inner nets keep their
schematic names. VDSAT is the sizing's own rule, 2/(gm/ID) and never under
four thermal voltages, with gm/ID read from the corner's table at the
device's L and at VGS less the body effect's shift of VTH. The rule reads
1.2 to 1.6 times the model's own VDSAT at tt (``dcgain-model``), so the
figure is 34 to 63 mV under the one that the model's VDSAT gives. It is
kept because the sizing plans its 50 mV margin on the same rule.

The noise bench takes only the OTA's part from the transient that the
row's text names. The switch loops' noise reaches 1 to 10 GHz, where a
trnoise grid of 100 ps kept 83 % of the p1 part and 25 % of the p2 part, and
a grid of 10 ps cost about 30 s of CPU a cycle. The switch parts are
therefore integrated in static phases, and the kit's switch models, which
give 0.5 to 0.8 of 4kT/Ron at zero drain-source voltage, are replaced by
4kT R of each loop's probed resistance. The OTA's part is shaped by its
loop (unity-gain frequencies of 105 to 155 MHz), and a trnoise grid of
125 ps keeps 98.8 % or more of it. The record is the voltage across Ci,
e[n] = (y[n] - y[n-1])/a1 with a1 = Cs/Ci and the pole taken as 1, and the
white part is var(e)/OSR. The record also holds a share (0.06 to 0.13) of
the summing node's noise in p1, which is never stored, so the OTA's part
reads 6 to 9 uV above the static one in the run of section 4, and the
figure errs high.

## 3. Results

The figures come from the sign-off run of 2026-12-25 at 21:38 UTC, on the
schematic netlists of the re-sized int1. Every figure is at 27 C, and int1
is specified at 27 C only. At ss with 1.08 V, the settle row fails at
-40 C and at 85 C. The rows are given in the following table with their
limits. The cm_error and headroom rows are missed on the schematic, and
every row stays in `signoff/pending` until int1 and the OTA are laid out
and judged on their extracted netlists.

| Row | Figure | Limit | tt | ss_lv | ff_hv |
|---|---|---|---|---|---|
| ota_gain | dcgain.gain_db (dB) | 46 min | 52.85 | 50.77 | 53.15 |
| settle | settle.ts_ns (ns) | 11 max | 7.68 | 9.49 | 7.55 |
| settle_p1 | settle.ts_p1_ns (ns) | 11.55 max | 6.44 | 7.81 | 5.60 |
| coef | coef.err_pct (%) | -2 to 2 | -0.401 | -0.396 | -0.507 |
| noise | noise.vn_uvrms (uVrms) | 60 max | 40.72 | 37.48 | 45.01 |
| current | supply.idd_ua (uA) | 600 max | 326.7 | 316.2 | 337.2 |
| loop_p1 | dcgain.pm_p1_deg (degrees) | 60 min | 77.5 | 79.1 | 76.5 |
| loop_p2 | dcgain.pm_p2_deg (degrees) | 60 min | 79.1 | 80.8 | 78.1 |
| cm_error | settle.vocm_err_mv (mV) | -10 to 10 | +19.9 | +12.6 | +29.0 |
| summing_floor | settle.vsum_min_mv (mV) | 50 min | 102.3 | 89.6 | 90.9 |
| headroom | dcgain.vds_margin_mv (mV) | 50 min | 45.1 | 32.0 | 53.5 |

At ss with VDD at 1.32 V, a crossing that the specification's range
allows, the full-scale step from int1's steady state fails the settle row.

settle_p1, the loop rows, cm_error, summing_floor and headroom are the
design's own, held in `signoff/int1.toml` beside the specification's rows,
because signoff's goals see only a run's own figures. Settle at ss_lv is
held at 10 ns or less through the calibration table of the sizing
datasheet, and the worst start is a step that ends at a peak at every
corner.

The coef bench's DAC path is the worse at every corner, -0.40, -0.40 and
-0.51 % at tt, ss_lv and ff_hv against -0.23, -0.32 and -0.22 % for the
input path. S3's dummy took most of the DAC path's error, which read
-1.13 to -2.32 % before.

The output common mode sits +19.9, +12.6 and +29.0 mV off vcmo in the
last 1 ns before p2e falls, on the worst start, a step that ends at a
peak. The dcgain bench's static balance of the CMFB gives +6.8, +3.7 and
+10.3 mV, and the supply bench's small steps read -1.5 to +2.8 mV in
variant runs of 2026-12-25. The rest moves with the output's level: the
SC CMFB moves vcmfb one for one with the common mode, so the part of the
sink current that changes with the output's level is left as a
common-mode error. Over the cycle the common mode moves from -59 to
+41 mV at tt.

The lowest summing node or Cs top plate sits 90 to 102 mV above ground.
S4's half-size dummy on p2eb takes back the charge that S4 left on the
summing node where p2e falls, and S3's dummy on p2b the charge that S3
left on the floating bottom plate where p2 falls, which had pulled the top
plates to -360 mV.

The least VDS - VDSAT lies in the PMOS loads at every corner. The least of
each kind of device is given in the following table, in mV.

| Device | tt | ss_lv | ff_hv |
|---|---|---|---|
| tail | 323.5 | 123.2 | 520.5 |
| sinks on the bias | 70.7 | 63.5 | 66.4 |
| sink fingers on vcmfb | 65.0 | 59.9 | 55.6 |
| PMOS loads | 45.1 | 32.0 | 53.5 |
| NMOS cascodes | 107.7 | 51.3 | 176.2 |
| PMOS cascodes | 72.7 | 43.0 | 103.1 |

At ss_lv the loads keep a VSD of 241 mV against 209 mV of VDSAT, where
the plan gives 250 and 200 mV, and the PMOS cascodes sit at 43 mV, so the
PMOS side of the stack is about 25 mV short of the plan at that corner.

The parts of the noise figure are given in the following table, in uVrms.

| Part | tt | ss_lv | ff_hv |
|---|---|---|---|
| switches in p1 (static) | 17.60 | 16.54 | 18.84 |
| switches in p2 (static) | 12.31 | 11.58 | 13.36 |
| OTA, record across Ci | 34.17 | 31.10 | 38.27 |
| OTA, static for comparison | 21.28 | 19.66 | 22.73 |
| flicker | 5.33 | 5.41 | 5.29 |
| total | 40.72 | 37.48 | 45.01 |

The long forms were not run on the re-sized design.

The faults of the benches are given in the following table. Each is a
patch to the netlist writer in `tests/faults/`, and signoff's faults check
plants it in a copy and runs the row on the schematic.

| Fault | Judged by | Clean | Faulted | Verdict |
|---|---|---|---|---|
| switch_w_div8 | spec:settle/schematic | 7.68, 9.49, 7.55 ns | misses the row | caught |
| early_phase_swapped | spec:coef/schematic | -0.40, -0.40, -0.51 % | -0.40, -0.40, -0.51 % | a listed miss inside the row (design review DR4) |

With the phases swapped, the input path moves from -0.23, -0.32 and
-0.22 % to +0.20, +0.04 and +0.26 %, but err_pct follows the DAC path,
which the fault does not touch.

The netlists and benches have these limits.

- The settle and dcgain benches read the summing nodes, the Cs top
  plates and the OTA's inner nets by their schematic names, so the layout
  must label them for the extracted runs.
- The headroom figure takes gm/ID from the tables at VDS = 0.6 V and at
  27 C, where the sinks run at about 0.2 V, and it covers the long form's
  low and high points only, not its common-mode points.
- int2's top-plate switches are native devices at vcmi (0.2 V), which
  conduct with their gates at 0 V. Both plates they join sit at vcmi, so
  int1 sees the same load.
- int2's Cs2 is half of Cs, 7.5 units, and the benches round it to eight.
- The cm_error row reads the settle bench's three cycles; six hold
  cycles in place of two moved it by under 5 mV in a trial at the three
  corners.
- The noise figure's OTA part holds a share of the summing node's noise,
  as section 2 says, and trnoise does not repeat under a fixed seed, so a
  run scatters by about 4 %.

## 4. Runs

The runs named in this datasheet are given in the following table. The CPU
times are the wall times of the one-thread ngspice runs in the sign-off run
on this machine with other work going, per corner at tt, ss_lv and ff_hv.

| Run | Command | Date (UTC) | Time |
|---|---|---|---|
| sign-off | `signoff run signoff/int1.toml` | 2026-12-25 21:38 | spec 577 s and faults about 330 s wall on 7 cores |
| dcgain, short form | part of the sign-off | | 6, 3, 3 s |
| settle, short form | part of the sign-off | | 118, 116, 119 s |
| coef, short form | part of the sign-off | | 32, 28, 30 s |
| noise, short form | part of the sign-off | | 548, 536, 545 s |
| supply, short form | part of the sign-off | | 16, 16, 16 s |
| sign-off, calibration run | `signoff run signoff/int1.toml` | 2026-12-25 21:21 | on the design one tail step before the committed one, whose settle figures the calibration table holds |
| supply bench variants | `signoff sim signoff/int1.toml supply --corner C --schematic` on netlists with other CMFB dummies, sense capacitors and bias diodes, the common mode read over the last 1 ns before p2e falls in the last cycle | 2026-12-25 20:06 to 20:39 | about 20 s a corner |
| settle with six hold cycles | `signoff sim signoff/int1.toml settle --corner C --schematic`, with `measured` at 6 | 2026-12-25 20:46 to 20:50 | 242 to 252 s a corner |
| CI, clean clone | `CI=true HOME=$(mktemp -d) bash .ci/run` under `taskset -c 2-7` | 2026-12-25 22:05 | 1517 s wall on 6 cores |
| CI, clean clone on 2 cores | the same under `taskset -c 0,1`, beside the run above | 2026-12-25 22:05 | 2219 s wall |
