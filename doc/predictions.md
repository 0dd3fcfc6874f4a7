# Prediction check

## 1. Design

The prediction check compares every sizing equation of `gopsat::eq` with a
direct ngspice run of a small circuit, built so that the quantity under test
dominates. `make check-predict` (`gopsat check-predict`) reads the corners
from the `[[corner]]` tables of the locked limits file and the cases from
`tests/cases/predict/*.case`. It writes one deck per corner that loads the
models once, runs it on one thread in `build/check/<corner>`, and prints the
predicted and simulated value of every case and sweep point side by side.
The predictions read `tables/<process>.tsv` of the corner.

The corners are given in the following table.

| Corner | Process | VDD (V) | Temp (C) | Table |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | tables/tt.tsv |
| ss_lv | ss | 1.08 | 27 | tables/ss.tsv |
| ff_hv | ff | 1.32 | 27 | tables/ff.tsv |

The `res` and `cap` keys of a corner are read but not used, because the
resistors and capacitors of every testbench are ideal. Each deck sets
`.option gmin=1e-15`, as the device extraction does, so that off currents
compare like for like.

The error of a point is the predicted value over the simulated value, less
one. Every point is judged on its own, and a point passes when its error
magnitude is within the tolerance of its case. The tolerance is 10 % for a testbench of ideal elements
and 30 % where a kit device sets the value. Both catch a factor of 2 (+100 %
or -50 %) and a sign swap (-200 % or beyond), and the case reader refuses a
tolerance of 50 % or more. The verdicts and the exit status are given in the
following table.

| Outcome | Printed | Exit status |
|---|---|---|
| pass | `pass` | 0 |
| miss of a point listed in `tests/cases/predict/misses.tsv`, inside its band | `listed miss <figure> <point> predicted <p> simulated <s> error <e>, band <low> to <high>: <reason>` | 0 |
| miss of a point not listed, or outside its band | `PREDICTION MISS <figure> <point> predicted <p> simulated <s>` | 1 |
| prediction that raises an error | a miss with predicted `error` and the message | 1, listed or not |
| no value, a value that is not a number, or a deck that ngspice refuses | `PREDICTION FAIL <figure> <point>: <message>` | 1, listed or not |

Every miss is printed, listed or not. The misses list holds one point a
line, with the low and high ends of the relative error it is known to fall
in and a reason, tab separated. A band end may be `Inf` or `-Inf`, for a
switch that the equation predicts open. A point of a swept case is listed by
its own name, so the other points of that case are still judged by the
tolerance, and a listed point whose error leaves its band fails as an
unlisted miss would. A garbled line, a point named twice, a swept case named
whole, a point that does not exist or a misses list given with `--misses`
that does not exist stops the check before any run. A listed point that
passes is reported so that its line can be removed.

`make test` runs the Tcl tests and then the check, and fails when either
fails.

## 2. Case files

A case file holds keywords, each followed by its arguments in braces. The
file is read as Tcl lists and never evaluated. The keywords are given in the
following table.

| Keyword | Content |
|---|---|
| figure | figure name printed with a miss |
| corners | corner names of the limits file |
| tolerance | relative, above 0 and below 0.5 |
| sweep | variable name and its values, one point each (optional) |
| netlist | SPICE lines of one point |
| analysis | control lines run once for the case, before its points (optional) |
| measure | control lines of one point, which print `<point> = <value>` |
| predict | Tcl expression of the prediction |

A case runs at each corner it names, as `<file name>_<corner>`, for example
`ron_nlvt_ss_lv`. A swept point adds its index (`ron_nlvt_ss_lv_2`). The
netlist and measure templates may use the placeholders `@point@`, `@vdd@`,
`@temp@` and `@<sweep variable>@`. The analysis runs once for all points of
a case, so it may use only `@vdd@` and `@temp@`. Every node and element name
starts with `@point@`, so all cases of a corner share one deck. The prediction sees `$table`, `$vdd`,
`$temp`, `$corner`, `$process` and the sweep variable.

Note that every analysis of a deck solves the circuits of all its cases, and
that an ngspice error or a failed `meas` anywhere in a deck fails every case
of that corner.

## 3. Cases

The cases are listed in the following table. Switch sizes are W by L in um,
and the swept points are the input levels at which each switch type is meant
to conduct.

| Case | Figure | Corners | Testbench | Prediction | Tol. |
|---|---|---|---|---|---|
| ron_nlvt | ron | all | nfet_01v8_lvt 10 by 0.35, gate at VDD, 1 mV across the channel, Vin = 0.1, 0.2, 0.3 V | ron_n | 30 % |
| ron_plvt | ron | all | pfet_01v8_lvt 10 by 0.35, gate at 0, body at VDD, Vin = VDD - 0.1, 0.2, 0.3 V | ron_p | 30 % |
| ron_tg | ron | all | both lvt devices 10 by 0.35 in parallel, Vin = VDD/4, VDD/2, 3 VDD/4 | ron_tg | 30 % |
| ron_nvt | ron | all | nfet_03v3_nvt 10 by 0.5, gate at VDD, Vin = 0.3, 0.5, 0.7 V | ron_n | 30 % |
| ron_switch_nlvt | ron | all | as ron_nlvt | ron_switch | 30 % |
| ron_switch_plvt | ron | all | as ron_plvt | ron_switch | 30 % |
| ron_switch_tg | ron | all | as ron_tg | ron_switch_tg | 30 % |
| ron_switch_nvt | ron | all | as ron_nvt | ron_switch | 30 % |
| ron_switch_nfinger | ron | all | nfet_01v8_lvt 2 by 0.35, gate at VDD, Vin = VDD/2 | ron_switch | 30 % |
| ron_switch_pfinger | ron | all | pfet_01v8_lvt 2 by 0.35, gate at 0, body at VDD, Vin = VDD/2 | ron_switch | 30 % |
| ts_rc_bottom | t_settle | tt | 1 V step through 5 kOhm and 5 kOhm into 1 pF | t_settle of tau_samp_bottom at 0.1 % | 10 % |
| ts_rc_gm | t_settle | tt | 1 V step through 5 kOhm into 1 pF, whose far plate sees a 0.2 mS VCCS to ground | t_settle of tau_samp at 0.1 % | 10 % |
| ts_amp | t_settle | tt | C1 = 1 pF stepped from 1 V to 0, C2 = 2 pF, Cin = 0.5 pF, VCCS of 1 mS with 1 MOhm, CL = 4 pF | t_settle of tau_amp at 0.1 % | 10 % |
| beta_divider | beta | tt | 1 V step on C2 = 1 pF into C1 = 0.1 pF and Cin = 1 pF | beta | 10 % |
| gain_error_amp | gain_error | tt | C1 = 1 pF stepped from 1 V to 0, C2 = 2 pF, Cin = 0.5 pF, VCVS of gain 100 | gain_error | 10 % |
| slew_follower | slew_time | tt | follower of 20 uA tanh(1 mS verr/20 uA) into 1 pF, time to move 0.5 V | slew_time | 10 % |
| injection_nlvt | injection | all | nfet_01v8_lvt 10 by 1 samples Vin = 0.1, 0.2, 0.3 V onto 1 pF, gate falls in 50 ps | injection with share 0.5, plus feedthrough of the gate swing below Vin + VTH through Cov | 30 % |
| feedthrough_nlvt | feedthrough | all | nfet_01v8_lvt 20 by 0.35 held off with its source at VDD, 50 fF on its drain, gate falls in 50 ps | feedthrough of VDD through Cov | 30 % |
| ktc_switch | ktc_in | tt | 32 differential input branches with bottom-plate sampling onto Cs = 1 pF and transfer onto Ci = 1 pF, ideal 5 kOhm switches with series 4kTR sources, 512 periods of 160 ns | ktc_in squared at OSR 2 | 10 % |
| leak_nvt | off_leak | ff_hv | nfet_03v3_nvt 10 by 0.5, gate and body at 0, source at 0.33 V, drain at 0.38 or 0.99 V | off_leak | 30 % |
| leak_nvt_body | off_leak | ff_hv | as leak_nvt, with the body on the source | off_leak | 30 % |
| leak_nvt_vsb | off_leak | ff_hv | as leak_nvt | off_leak with VSB = 0.33 V | 30 % |
| amp_noise | amp_noise | tt | VCCS of 1.5 mS, CL = 0.3 pF, C2 = 1.1 pF, Cin = 0.2 pF, C1 = 0.55 pF through r = 0, 500, 1000 Ohm, 10 kOhm of noise at the input, total `.noise` across C2 | amp_noise times (C1/C2)^2 | 10 % |
| amp_noise_cin | amp_noise | tt | as amp_noise with Cin = 0.5 pF | amp_noise times (C1/C2)^2 | 10 % |
| cascode_vgs_n | vgs | all | diode-connected nfet_01v8_lvt 2 by 0.5 at the NMOS cascode's current a finger, source at VSB = 0, 0.2, 0.4 V over the body | vgs_body | 2 % |
| cascode_vgs_n_l1, _l2 | vgs | all | as cascode_vgs_n at L = 1 and 2 um | vgs_body | 2 % |
| cascode_vgs_p | vgs | all | diode-connected pfet_01v8_lvt 2 by 2 at the PMOS cascode's current a finger, VSB = 0, 0.2, 0.4 V | vgs_body | 2 % |
| junction_nlvt | junction | all | four nfet_01v8_lvt 2 by 0.35 fingers with the symbol's ad and pd, drain at a reverse bias of 0.15, 0.45, 0.6 and 1.2 V, against twins with zero areas | junction | 3 % |
| junction_plvt | junction | all | as junction_nlvt with pfet_01v8_lvt, against the body at VDD | junction | 3 % |

Cov is the overlap row of the device tables, taken with the channel
accumulated at VGS = -1.0 V.

The ron_switch cases hold the testbenches of the square-law cases, so both
equations are judged on the same circuits. The two finger cases take one
device at the 2 um width of the tables and of the switch fingers, which lies
in another model bin than 10 um.

The settling time runs from the input step to the last time the output is
more than 0.1 % of its end value away from it. In ts_amp the step reaches
the output through C2 first, so the output starts 0.118 V on the wrong side
of zero and needs ln(1.235) time constants beyond the 6.91 of the equation.

The kT/C figure is the in-band noise power (V2) of the input-referred sample
sequence of a transient run. Both halves of each branch sample in p1 and p1e
and transfer in p2 onto Ci around an ideal amplifier of differential gain
2e5, as in int1. Every switch resistance has a series TRRANDOM source that
holds a Gaussian value for 4 ns, with the variance 4kTR/(2 * 4 ns) that gives
the one-sided density 4kTR below 125 MHz. Because Cs = Ci, the step of the
differential output over a period is the input-referred sample. The
measurement sums the DFT bins of that sequence from the first bin to
fs/(2 OSR) and averages the 32 branches. The two phases and the band thus
come from the circuit and the transform, and the OSR reaches the
measurement and `ktc_in` through the sweep variable osr.

TRRANDOM is used because TRNOISE gave different values in every run under
`.option seed`, `set rndseed` and `setseed`, while `setseed 1` in the
measurement makes TRRANDOM repeat. The sources start at 1280 ns, after every
other transient of the deck, and the measurement resets the circuit before
and after its run. A transient that follows one in which TRRANDOM sources
drew values stops with "Timestep too small" in ngspice 45.

The variance of a held source through RC dips by 18 % in the middle of a
hold, so the switches open 2 ps before a step of the sources, where the
sampled variance is 1.3 % below kT/C. Phases of 6.8 and 7.6 time constants
leave another 0.1 %, so the expected error is +1.5 %. Sixteen runs with
`setseed` 1 to 16 gave a mean error of +1.15 % and a standard deviation of
2.2 %, against 1.6 % for 4096 independent bins. Seeds 1 to 8 ran on
the tt deck of check-predict and seeds 9 to 16 on a deck of this case alone,
both with `ngspice -b` on 2026-12-25 between 06:42 and 06:51 UTC. With
`ktc_in` at 2kT in place of 4kT, the same figures give -49.4 % with a
standard deviation of 1.1 %. The case adds 34 to 38 s to the tt deck on one
thread.

The input range of leak_nvt is taken as VDD/4 to 3 VDD/4, which is 0.33 to
0.99 V at ff_hv. leak_nvt_body holds the same points at VSB = 0, the bias of
the off-current rows, so it separates the body effect from the table.
leak_nvt_vsb predicts the points of leak_nvt with the source-to-body bias
that off_leak now takes from the ioff_body rows.

The amp_noise cases hold the white amplifier noise that the sizing stores
on Ci. The noise time constant is tau_amp plus r C1 C1/(C1 + Cin), because a
switch resistance r in series with C1 narrows the noise band by less than
it slows the settling. With r = 0 the case is the one-pole result
density/(4 tau_amp). The weight C1/(C1 + Cin) was taken from `.noise` runs
of this network at r = 500 and 1000 Ohm and Cin = 0.2 and 0.5 pF (ngspice 45,
2026-12-25 at 09:22 UTC, outside the check), which gave weights of 0.76 to
0.80 against 0.73, and 0.50 to 0.55 against 0.52.

## 4. Results

`make check-predict` was run again on 2026-12-25 at 21:50 UTC, with the
body-effect and junction cases added. It printed `check-predict: 66 cases,
59 pass whole; 169 points: 160 pass, 9 listed misses, 0 unlisted misses,
0 failures` in 83.1 s of wall time. The cascode VGS cases lie within
0.26 % at every corner and VSB, and the junction cases within 0.75 %; the
linear interpolation between the tables' reverse biases reads high, on the
safe side. The figures below are those of the earlier run; the cases they
hold did not change.

The results below come from `make check-predict`, run by `make test` on
this machine on 2026-12-25 between 09:35 and 09:50 UTC, with ngspice 45 on
one thread. The run printed `check-predict: 48 cases, 41 pass whole;
109 points: 100 pass, 9 listed misses, 0 unlisted misses, 0 failures` and
took 70.7 s of wall time (tt 62.2 s, ss_lv 4.3 s, ff_hv 4.2 s). Values
are rounded from the printed four digits, and the errors are taken at full
precision.

The switch on resistances are given in the following table.

| Case | Vin | Corner | Predicted (Ohm) | Simulated (Ohm) | Error |
|---|---|---|---|---|---|
| ron_nlvt | 0.1 V | tt | 259 | 249 | +4.2 % |
| ron_nlvt | 0.2 V | tt | 332 | 310 | +7.1 % |
| ron_nlvt | 0.3 V | tt | 461 | 420 | +9.7 % |
| ron_nlvt | 0.1 V | ss_lv | 380 | 343 | +10.7 % |
| ron_nlvt | 0.2 V | ss_lv | 546 | 481 | +13.5 % |
| ron_nlvt | 0.3 V | ss_lv | 966 | 825 | +17.0 % |
| ron_nlvt | 0.1 V | ff_hv | 192 | 196 | -1.8 % |
| ron_nlvt | 0.2 V | ff_hv | 232 | 229 | +1.2 % |
| ron_nlvt | 0.3 V | ff_hv | 292 | 281 | +3.9 % |
| ron_plvt | VDD - 0.1 V | tt | 862 | 786 | +9.7 % |
| ron_plvt | VDD - 0.2 V | tt | 1072 | 962 | +11.4 % |
| ron_plvt | VDD - 0.3 V | tt | 1415 | 1238 | +14.3 % |
| ron_plvt | VDD - 0.1 V | ss_lv | 1321 | 1183 | +11.7 % |
| ron_plvt | VDD - 0.2 V | ss_lv | 1849 | 1621 | +14.1 % |
| ron_plvt | VDD - 0.3 V | ss_lv | 3072 | 2516 | +22.1 % |
| ron_plvt | VDD - 0.1 V | ff_hv | 632 | 588 | +7.6 % |
| ron_plvt | VDD - 0.2 V | ff_hv | 744 | 681 | +9.1 % |
| ron_plvt | VDD - 0.3 V | ff_hv | 903 | 812 | +11.2 % |
| ron_tg | VDD/4 | tt | 461 | 420 | +9.7 % |
| ron_tg | VDD/2 | tt | 30730 | 3270 | +840 % (listed) |
| ron_tg | 3 VDD/4 | tt | 1415 | 1238 | +14.3 % |
| ron_tg | VDD/4 | ss_lv | 785 | 679 | +15.6 % |
| ron_tg | VDD/2 | ss_lv | Inf | 18830 | Inf (listed) |
| ron_tg | 3 VDD/4 | ss_lv | 2564 | 2165 | +18.4 % |
| ron_tg | VDD/4 | ff_hv | 316 | 301 | +5.0 % |
| ron_tg | VDD/2 | ff_hv | 1873 | 1153 | +62.5 % (listed) |
| ron_tg | 3 VDD/4 | ff_hv | 964 | 861 | +12.0 % |
| ron_nvt | 0.3 V | tt | 144 | 214 | -32.8 % (listed) |
| ron_nvt | 0.5 V | tt | 184 | 248 | -26.2 % |
| ron_nvt | 0.7 V | tt | 253 | 306 | -17.4 % |
| ron_nvt | 0.3 V | ss_lv | 192 | 252 | -23.9 % |
| ron_nvt | 0.5 V | ss_lv | 259 | 308 | -16.0 % |
| ron_nvt | 0.7 V | ss_lv | 396 | 417 | -5.0 % |
| ron_nvt | 0.3 V | ff_hv | 110 | 186 | -40.8 % (listed) |
| ron_nvt | 0.5 V | ff_hv | 135 | 209 | -35.2 % (listed) |
| ron_nvt | 0.7 V | ff_hv | 175 | 243 | -28.1 % |

The on resistances predicted by `ron_switch` and `ron_switch_tg` are given
in the following table.

| Case | Vin | Corner | Predicted (Ohm) | Simulated (Ohm) | Error |
|---|---|---|---|---|---|
| ron_switch_nlvt | 0.1 V | tt | 274 | 249 | +10.0 % |
| ron_switch_nlvt | 0.2 V | tt | 343 | 310 | +10.7 % |
| ron_switch_nlvt | 0.3 V | tt | 466 | 420 | +10.9 % |
| ron_switch_nlvt | 0.1 V | ss_lv | 390 | 343 | +13.6 % |
| ron_switch_nlvt | 0.2 V | ss_lv | 549 | 481 | +14.2 % |
| ron_switch_nlvt | 0.3 V | ss_lv | 956 | 825 | +15.9 % |
| ron_switch_nlvt | 0.1 V | ff_hv | 208 | 196 | +6.3 % |
| ron_switch_nlvt | 0.2 V | ff_hv | 246 | 229 | +7.5 % |
| ron_switch_nlvt | 0.3 V | ff_hv | 304 | 281 | +8.1 % |
| ron_switch_plvt | VDD - 0.1 V | tt | 862 | 786 | +9.6 % |
| ron_switch_plvt | VDD - 0.2 V | tt | 1026 | 962 | +6.6 % |
| ron_switch_plvt | VDD - 0.3 V | tt | 1283 | 1238 | +3.6 % |
| ron_switch_plvt | VDD - 0.1 V | ss_lv | 1263 | 1183 | +6.8 % |
| ron_switch_plvt | VDD - 0.2 V | ss_lv | 1665 | 1621 | +2.7 % |
| ron_switch_plvt | VDD - 0.3 V | ss_lv | 2485 | 2516 | -1.2 % |
| ron_switch_plvt | VDD - 0.1 V | ff_hv | 649 | 588 | +10.5 % |
| ron_switch_plvt | VDD - 0.2 V | ff_hv | 740 | 681 | +8.6 % |
| ron_switch_plvt | VDD - 0.3 V | ff_hv | 863 | 812 | +6.3 % |
| ron_switch_tg | VDD/4 | tt | 465 | 420 | +10.7 % |
| ron_switch_tg | VDD/2 | tt | 3236 | 3270 | -1.1 % |
| ron_switch_tg | 3 VDD/4 | tt | 1282 | 1238 | +3.6 % |
| ron_switch_tg | VDD/4 | ss_lv | 781 | 679 | +15.1 % |
| ron_switch_tg | VDD/2 | ss_lv | 14170 | 18830 | -24.8 % |
| ron_switch_tg | 3 VDD/4 | ss_lv | 2166 | 2165 | +0.1 % |
| ron_switch_tg | VDD/4 | ff_hv | 323 | 301 | +7.3 % |
| ron_switch_tg | VDD/2 | ff_hv | 1199 | 1153 | +4.1 % |
| ron_switch_tg | 3 VDD/4 | ff_hv | 910 | 861 | +5.6 % |
| ron_switch_nvt | 0.3 V | tt | 236 | 214 | +10.3 % |
| ron_switch_nvt | 0.5 V | tt | 278 | 248 | +12.0 % |
| ron_switch_nvt | 0.7 V | tt | 350 | 306 | +14.4 % |
| ron_switch_nvt | 0.3 V | ss_lv | 285 | 252 | +12.9 % |
| ron_switch_nvt | 0.5 V | ss_lv | 354 | 308 | +15.1 % |
| ron_switch_nvt | 0.7 V | ss_lv | 495 | 417 | +18.6 % |
| ron_switch_nvt | 0.3 V | ff_hv | 201 | 186 | +8.1 % |
| ron_switch_nvt | 0.5 V | ff_hv | 229 | 209 | +9.5 % |
| ron_switch_nvt | 0.7 V | ff_hv | 270 | 243 | +11.3 % |
| ron_switch_nfinger | VDD/2 | tt | 48980 | 53370 | -8.2 % |
| ron_switch_nfinger | VDD/2 | ss_lv | 308300 | 350500 | -12.0 % |
| ron_switch_nfinger | VDD/2 | ff_hv | 12450 | 13150 | -5.4 % |
| ron_switch_pfinger | VDD/2 | tt | 24160 | 25350 | -4.7 % |
| ron_switch_pfinger | VDD/2 | ss_lv | 91990 | 113500 | -19.0 % |
| ron_switch_pfinger | VDD/2 | ff_hv | 11570 | 12020 | -3.7 % |

`ron_switch` takes the channel conductance at VDS = 0 with mobility
degradation 1/(1 + theta Veff) and the EKV interpolation from weak to strong
inversion, fitted to the triode sweeps at every VSB step (Device extraction,
section 3). It meets the tolerance at every point where the square law
misses, with at most 25 % of error. Two effects that the tables cannot hold
weigh most at mid-rail. The 50 mV sweeps carry drain-induced barrier
lowering, which the fit takes for channel charge, so near threshold the model
reads low (the finger cases at ss_lv, -12 % and -19 %). The 10 um devices of
the other cases lie in another model bin than the 2 um sweeps. In one-off
ngspice runs on 2026-12-25 between 07:51 and 07:54 UTC, at VDD/2 and ss_lv,
a single 10 um lvt NMOS conducted 1.43 times and a 10 um PMOS 0.74 times
what five 2 um fingers do, and `ron_switch` read +26 % and -40 % against the
single 10 um devices. In the gate the two partly cancel, which leaves -24.8 %
at ss_lv. The native switch reads 8 % to 19 % high, of which 6.5 % to 12 %
is the same bin step, since five 2 um native fingers have that much more
resistance than one 10 um device at the points of ron_switch_nvt.

The settling, feedback and slewing figures at tt are given in the following
table.

| Case | Figure | Predicted | Simulated | Error |
|---|---|---|---|---|
| ts_rc_bottom | t_settle | 69.08 ns | 69.07 ns | +0.0 % |
| ts_rc_gm | t_settle | 69.08 ns | 69.07 ns | +0.0 % |
| ts_amp | t_settle | 58.72 ns | 60.41 ns | -2.8 % |
| beta_divider | beta | 0.4762 | 0.4762 | +0.0 % |
| gain_error_amp | gain_error | 1.750 % | 1.720 % | +1.75 % |
| slew_follower | slew_time | 25.00 ns | 25.00 ns | +0.0 % |

The gain error of the equation is the first-order 1/(beta Av), against
1/(1 + beta Av) of the circuit, hence its +1.75 %.

The steps left on the sampling capacitor are given in the following table.

| Case | Vin | Corner | Predicted (mV) | Simulated (mV) | Error |
|---|---|---|---|---|---|
| injection_nlvt | 0.1 V | tt | -23.13 | -29.11 | -20.5 % |
| injection_nlvt | 0.2 V | tt | -19.06 | -24.97 | -23.7 % |
| injection_nlvt | 0.3 V | tt | -15.03 | -20.85 | -27.9 % |
| injection_nlvt | 0.1 V | ss_lv | -17.84 | -23.71 | -24.8 % |
| injection_nlvt | 0.2 V | ss_lv | -13.76 | -19.61 | -29.8 % |
| injection_nlvt | 0.3 V | ss_lv | -9.72 | -15.61 | -37.8 % (listed) |
| injection_nlvt | 0.1 V | ff_hv | -28.44 | -34.57 | -17.7 % |
| injection_nlvt | 0.2 V | ff_hv | -24.38 | -30.43 | -19.9 % |
| injection_nlvt | 0.3 V | ff_hv | -20.34 | -26.26 | -22.5 % |
| feedthrough_nlvt | - | tt | -105.7 | -106.8 | -1.0 % |
| feedthrough_nlvt | - | ss_lv | -92.08 | -92.58 | -0.5 % |
| feedthrough_nlvt | - | ff_hv | -120.2 | -122.0 | -1.4 % |

Feedthrough through the overlap row of Cov agrees within 1.5 %. The
simulated injection step is 18 % to 38 % larger than half the channel charge
and the overlap coupling together. The equation couples the gate swing below
Vin + VTH through the overlap alone, but the model's gate-drain capacitance
in that range carries 8.2 to 8.7 fC against 1.5 to 2.0 fC from the overlap
(the integral of Cdg over the swing, from an AC sweep outside the check,
agrees with the transient within 1.2 %). The shortfall is about 5.9 mV at
every point and weighs most where the overdrive is least, so ss_lv at
Vin = 0.3 V misses the tolerance and is listed.

The noise and off-current figures are given in the following table.

| Case | Point | Corner | Predicted | Simulated | Error |
|---|---|---|---|---|---|
| ktc_switch | OSR 2 | tt | 8.288e-9 V2 | 8.185e-9 V2 | +1.26 % |
| leak_nvt | drain at 0.38 V | ff_hv | 175.8 nA | 70.9 nA | +148 % (listed) |
| leak_nvt | drain at 0.99 V | ff_hv | 1572 nA | 657 nA | +139 % (listed) |
| leak_nvt_body | drain at 0.38 V | ff_hv | 175.8 nA | 159.8 nA | +10.0 % |
| leak_nvt_body | drain at 0.99 V | ff_hv | 1572 nA | 1466 nA | +7.2 % |
| leak_nvt_vsb | drain at 0.38 V | ff_hv | 73.7 nA | 70.9 nA | +3.9 % |
| leak_nvt_vsb | drain at 0.99 V | ff_hv | 664 nA | 657 nA | +1.2 % |

The amplifier noise stored on C2 is given in the following table.

| Case | r | Predicted (V2) | Simulated (V2) | Error |
|---|---|---|---|---|
| amp_noise | 0 | 2.303e-8 | 2.303e-8 | +0.02 % |
| amp_noise | 500 Ohm | 1.856e-8 | 1.825e-8 | +1.70 % |
| amp_noise | 1000 Ohm | 1.554e-8 | 1.536e-8 | +1.15 % |
| amp_noise_cin | 0 | 3.461e-8 | 3.461e-8 | +0.02 % |
| amp_noise_cin | 500 Ohm | 3.057e-8 | 3.040e-8 | +0.58 % |
| amp_noise_cin | 1000 Ohm | 2.738e-8 | 2.760e-8 | -0.81 % |

The kT/C figure repeats from run to run, and its +1.26 % lies within the
spread of the seeds given in section 3.

## 5. Known misses

The listed misses are given in the following table, one row a point, with
the band of error that each must stay in. Each is a limit of the equation,
not of its testbench, and the reasons in the misses list give the biases.

| Point | Error | Band | Cause |
|---|---|---|---|
| ron_nvt_tt_1 | -32.8 % at Vin = 0.3 V | -38 % to -28 % | the muCox fitted at the gm peak leaves out the fall of mobility and the series resistance at about 1 V of overdrive |
| ron_nvt_ff_hv_1 | -40.8 % at Vin = 0.3 V | -46 % to -36 % | as ron_nvt_tt_1, at 1.15 V of overdrive |
| ron_nvt_ff_hv_2 | -35.2 % at Vin = 0.5 V | -40 % to -31 % | as ron_nvt_tt_1, at 0.96 V of overdrive |
| ron_tg_tt_2 | +840 % at VDD/2 | +700 % to +1100 % | the square law puts both devices within 50 mV of threshold, where the gate conducts in weak and moderate inversion |
| ron_tg_ss_lv_2 | Inf at VDD/2 | Inf | both devices are 0.1 V below threshold by the square law, and the gate conducts 18.8 kOhm |
| ron_tg_ff_hv_2 | +62.5 % at VDD/2 | +50 % to +75 % | both devices are within 0.12 V of threshold |
| injection_nlvt_ss_lv_3 | -37.8 % at Vin = 0.3 V | -43 % to -33 % | the gate swing below Vin + VTH couples about 6.5 fC more through Cdg than through the overlap row |
| leak_nvt_ff_hv_1 | +148 % with the drain at 0.38 V | +120 % to +180 % | the off-current rows are at VSB = 0, and the body effect at VSB = 0.33 V cuts the current 2.3 times |
| leak_nvt_ff_hv_2 | +139 % with the drain at 0.99 V | +110 % to +170 % | as leak_nvt_ff_hv_1 |

The other points of each of these cases are judged by the tolerance. The
native Ron misses and the injection miss are on the fast side, so a native
switch sized from `ron_n` settles slower than predicted and the injection
step is larger than predicted. The transmission-gate misses and the
off-current misses are on the safe side. The Ron and injection misses bear on
the settle and coef rows and stand in the pending list. ron_switch_tg and
ron_switch_nvt meet the tolerance at the points of the Ron misses
(section 4).

## 6. Predictions against the benches

The sizing's predicted rows (`design/int1.predict.tsv`) are set against the
measured rows of a sign-off run by `gopsat compare`. A measured value may
lie within 30 % either side of its prediction, as in this check where a
kit device sets the value, and a gain in dB is compared as a voltage ratio.
`tests/compare.test` runs the comparison on the values of the sign-off run
of 2026-12-25 at 21:38 UTC, kept in `tests/fixtures/spec_values.csv`, one
test a row. The rows measured on the schematic are given in the following
table as predicted and measured values and their ratio.

| Row | tt | ss_lv | ff_hv | Verdict |
|---|---|---|---|---|
| ota_gain (dB) | 50.55 / 52.85 (1.30) | 49.73 / 50.77 (1.13) | 49.93 / 53.15 (1.45) | listed miss |
| settle (ns) | 8.90 / 7.68 (0.86) | 10.05 / 9.49 (0.94) | 8.09 / 7.55 (0.93) | within |
| settle_p1 (ns) | 7.89 / 6.44 (0.82) | 8.85 / 7.81 (0.88) | 7.15 / 5.60 (0.78) | within |
| coef (%) | -0.405 / -0.401 (0.99) | -0.439 / -0.396 (0.90) | -0.442 / -0.507 (1.15) | within |
| noise (uVrms) | 42.37 / 40.72 (0.96) | 38.07 / 37.48 (0.98) | 47.08 / 45.01 (0.96) | within |
| current (uA) | 314.3 / 326.7 (1.04) | 314.3 / 316.2 (1.01) | 314.3 / 337.2 (1.07) | within |

The settle row is held to the bench by the calibration table (the
sizing datasheet, section 6), whose factors of 0.87 to 0.95 come from the
sign-off run of 21:21 UTC. The gain model reads 1.0 to 3.2 dB under the
bench, because it takes each cascode's gm/gds at its drop at the output's
extremes, so ota_gain is a listed miss (compare-ota_gain) on the safe
side of the row. The coef bench judges the DAC path as well as the input
path, and the DAC path is the worse at every corner, but with S3's dummy
the two paths now lie within 0.3 % of each other and of the prediction.

The phase margin of the loop is predicted too. The sizing gives 72.0,
72.2 and 71.6 degrees, and the dcgain bench's worse loop (p1), at the
common mode that the CMFB reaches, reads 77.5, 79.1 and 76.5 degrees in
the same run. `size-phase-margin-ngspice` in `tests/size.test` holds the
prediction at tt within 10 degrees of the bench run by ngspice.

The design rows are predicted in part, given in the following table.

| Row | Predicted | Measured | Note |
|---|---|---|---|
| cm_error (mV) | 4.9, 2.5, 6.9 | 19.9, 12.6, 29.0 | the prediction is the mirrors' static error; the dcgain bench's static balance reads 6.8, 3.7 and 10.3 mV, and the settle bench's full-scale steps add the part that moves with the output's level |
| summing_floor (mV) | 64, 57, 72 | 102, 90, 91 | the closing edge with the charge shared at once |
