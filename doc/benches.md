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
switch to the other. The CMFB's refresh capacitors join the output and vcmfb
in p1 and are charged between vcmo and the sink bias (ibias) in p2. The
complementary clock ports are not used by the NMOS switches of this sizing.

Each bench is a signoff deck with a title line, fed from {vdd}, whose
figures are printed as `name = value`. The short forms run in CI, and the
long forms (finer steps, more points or cycles) run with `make spec-long`.
Every int1 bench carries int2's input branch on both outputs as int2 will
build it: Cs2 of six kit MIM units with 20 fF of wiring, whose bottom plate
samples int1's output in p1 and goes to int2's DAC level in p2, opposite to
int1's output, and whose top plate is held by a p1e switch and taken to
int2's summing node in p2. Its switches are four native fingers of the S1
type.

## 2. Benches

The benches are described in the following table.

| Bench | Cell | Measurement | Figures |
|---|---|---|---|
| dcgain | ota | One OTA copy per output point, held by a differential and a common-mode servo through 1 GOhm and 1 F; gain from .ac at 10 Hz. Two more copies close the p1 and p2 loops of int1 with kit capacitors and switches, and double injection gives their loop gain. | gain_db (least of the points), gain_db_low, _mid, _high, pm_p1_deg, pm_p2_deg, ugf_p1_mhz, ugf_p2_mhz |
| settle | int1 | int1 starts at the negative peak state with int2's DAC level opposite. One cycle with Vin = Vdac = -FS leaves the bottom plates at -FS, then +FS is sampled and integrated against -FS. A second run stretches only the measured cycle to 500 ns a phase. | ts_ns, ts_p1_ns, ts_p2_ns, the reference and end levels |
| coef | int1 | Seven input levels (thirteen in the long form), each with d high and d low, every fitted step from the same state; a least-squares line per decision | err_pct, err_high_pct, err_low_pct, k and c per decision, dac_err_pct |
| noise | int1 | The switch loops' sampled noise from static .noise runs of int1 in p1 and p2 across Cs, with each loop's noise set to 4kT R. The OTA's white part from a clocked transient of 256 cycles (1024 in the long form) with trnoise currents at the outputs, sized from an OTA-alone .noise, read across Ci at the end of p1. Its flicker from fs/16384 to 625 kHz. | vn_uvrms, vn_white_uvrms, vn_flicker_uvrms, the switch and OTA parts |
| supply | int1 | Zero input with alternating decisions, as the loop idles, ten settling cycles and eight averaged (twenty and forty in the long form) | idd_ua, ivdd_ua, ibias_ua |

The settle band is 0.1 % of the full-scale output step (a1 2 FS, 138 uV)
around the stretched run's value at the end of the same window. An output
that is still outside the band when its window ends is printed as the full
period, 25 ns. The coef error is the worse of k/(Cs/Ci) - 1 of the two
decisions. A wrong sign of k, or of the difference between the decisions,
prints a failing figure (about -200 %). No error is divided by a step.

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

The figures come from the sign-off run of section 4, on the schematic
netlists. The rows are given in the following table with their limits.
Every row is met on the schematic, and each stays in `signoff/pending`
until int1 and the OTA are laid out and judged on their extracted netlists.

| Row | Figure | Limit | tt | ss_lv | ff_hv |
|---|---|---|---|---|---|
| ota_gain | dcgain.gain_db (dB) | 46 min | 52.59 | 52.37 | 51.53 |
| settle | settle.ts_ns (ns) | 11 max | 8.96 | 10.58 | 8.21 |
| settle_p1 | settle.ts_p1_ns (ns) | 11.55 max | 7.43 | 8.10 | 6.63 |
| coef | coef.err_pct (%) | -2 to 2 | -0.127 | -0.105 | -0.318 |
| noise | noise.vn_uvrms (uVrms) | 60 max | 42.76 | 39.37 | 46.58 |
| current | supply.idd_ua (uA) | 600 max | 298.6 | 286.2 | 307.9 |
| loop_p1 | dcgain.pm_p1_deg (degrees) | 60 min | 77.1 | 79.6 | 75.6 |
| loop_p2 | dcgain.pm_p2_deg (degrees) | 60 min | 79.6 | 81.7 | 78.4 |

settle_p1 and the two loop rows are the design's own, held in
`signoff/int1.toml` beside the specification's rows, because signoff's
goals see only a run's own figures. The lowest gain sits at the peak
states, 0.3 dB (ff_hv) to 1.2 dB (ss_lv) under the gain at zero. The p1
loop is the worse one at every corner, at 141 to 152 MHz. The settle time
is set by p2 at every corner. The long forms of four benches were run once at each corner with
`signoff sim signoff/int1.toml BENCH --corner C --schematic -D form=long`
(2026-12-25, 13:42 to 13:50 UTC), and their rows are given in the
following table. They lie within 0.3 dB, 0.11 ns, 0.03 % and 0.5 uA of the
short forms. The long form of the noise bench takes about 40 minutes a
corner and was not run.

| Row | tt | ss_lv | ff_hv |
|---|---|---|---|
| ota_gain (dB), eleven points with the common mode 30 mV either side | 52.44 | 52.10 | 51.48 |
| settle (ns) | 9.00 | 10.57 | 8.10 |
| coef (%) | -0.129 | -0.105 | -0.297 |
| current (uA) | 298.7 | 286.7 | 307.6 |

The parts of the noise figure are given in the following table, in uVrms.

| Part | tt | ss_lv | ff_hv |
|---|---|---|---|
| switches in p1 (static) | 20.71 | 19.32 | 22.30 |
| switches in p2 (static) | 13.85 | 12.89 | 15.09 |
| OTA, record across Ci | 34.15 | 31.10 | 37.47 |
| OTA, static for comparison | 26.77 | 24.74 | 28.70 |
| flicker | 6.43 | 6.58 | 6.40 |
| total | 42.76 | 39.37 | 46.58 |

The faults of the benches are given in the following table. Each is a
patch to the netlist writer in `tests/faults/`, and signoff's faults check
plants it in a copy and runs the row on the schematic.

| Fault | Judged by | Clean | Faulted | Verdict |
|---|---|---|---|---|
| switch_w_div8 | spec:settle/schematic | 8.96, 10.58, 8.21 ns | 25, 25, 8.18 ns | caught at tt and ss_lv |
| early_phase_swapped | spec:coef/schematic | -0.13, -0.10, -0.32 % | +0.35, +0.28, +0.37 % | a listed miss inside the row (design review DR4) |

With S1 and S2 at one finger each, the p2 window ends 0.19 mV (tt) and
2.1 mV (ss_lv) from the stretched run against a band of 0.138 mV. At ff_hv
one finger still samples in time, as the sizing predicts.

The netlists and benches have these limits.

- The SC CMFB charges its refresh capacitors between vcmo and the sink
  bias, so it holds vcmfb less the output common mode at the sink bias
  less vcmo. The sink fingers on vcmfb need more or less than the bias:
  vcmfb settles 13 mV over it at tt, 30 mV under at ss_lv and 44 mV over
  at ff_hv, and the output common mode leaves vcmo by as much, which
  takes that much of the swing margin at one peak.
- int2's top-plate switches are native devices at vcmi (0.11 V), which
  conduct with their gates at 0 V. Both plates they join sit at vcmi, so
  int1 sees the same load.
- The noise figure's OTA part holds a share of the summing node's noise,
  as section 2 says, and trnoise does not repeat under a fixed seed, so a
  run scatters by about 4 %.

## 4. Runs

The runs named in this datasheet are given in the following table. The CPU
times are the wall times of the one-thread ngspice runs in the sign-off run
on this machine with other work going, per corner at tt, ss_lv and ff_hv.

| Run | Command | Date (UTC) | Time |
|---|---|---|---|
| sign-off | `signoff run signoff/int1.toml` | 2026-12-25 13:11 | 9 min 44 s wall, 28 min CPU on 8 cores |
| dcgain, short form | part of the sign-off | | 3, 5, 2 s |
| settle, short form | part of the sign-off | | 11, 11, 10 s |
| coef, short form | part of the sign-off | | 19, 20, 19 s |
| noise, short form | part of the sign-off | | 419, 406, 411 s |
| supply, short form | part of the sign-off | | 11, 10, 11 s |
| faults | part of the sign-off | | 161 s wall |
| faulted settle and coef | `signoff sim signoff/int1.toml settle` and `coef --corner C --schematic` on a copy with each patch | 2026-12-25 11:59 to 12:05 | |
| output common mode | the supply bench's decks of the sign-off run, with v(ibias) and v(xdut.vcmfb) averaged over 200 to 400 ns | 2026-12-25 12:40 | |
