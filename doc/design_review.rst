.. ----------------------------------------------------------------------------
.. design_review.rst: design review findings and what covers each
.. ----------------------------------------------------------------------------

=============================
int1 design review findings
=============================

1. Findings of the first review
===============================

Three reviewers read the plan once before design work started. Their nine findings are
given in the following table with their failing case, severity, fix and the
test or run that covers each. Where the part that covers a finding is not
built yet, the pending row that stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The prediction check exits 0 with or without the ln(eps) and Cin
       patches, and neither patch moves a checked figure.
     - high
     - Known misses go in a committed list with reasons. Any other miss
       prints ``PREDICTION MISS`` and exits 1. t_s and beta are checked, and
       tau_amp and gain_error call beta.
     - ``make check-predict`` with its t_s, beta, tau_amp and gain-error
       cases, ``tests/check.test`` for the list and the exit status, and the
       faults ``ln_eps_inverted`` and ``cin_dropped_from_beta`` in the
       sign-off configuration
   * - DR2
     - With S1 at W/8 the sampled charge is about 30 % short, yet the output
       still settles to the short value in time. A W/8 finger can fall under
       the 0.42 um W bin.
     - high
     - Settle is timed against the same circuit with both phases stretched
       to 500 ns. The patch divides the finger count and keeps every finger
       inside the bins.
     - the swfinger cells refuse a W under 0.42 um (``tests/swfinger.test``);
       the settle bench times the step against a run with the measured
       cycle stretched to 500 ns (``tests/bench_settle.test``), and the
       fault ``switch_w_div8`` (S1 and S2 at one finger each) is planted by
       signoff's faults check on ``spec:settle/schematic``, which the clean
       design now misses at tt and ss_lv, so the fault stands in
       ``signoff/pending`` until the sizing meets the row
   * - DR3
     - One open Ci unit moves the differential coefficient by 1/(2(N - 1)),
       which finite gain can cancel, so the coef row may still pass.
     - medium
     - The tool predicts each fault's shift, and a fault that stays inside
       the row is listed as a miss with its figure. The design is not changed
       to show it.
     - ``gopsat size`` predicts the shift at every corner: one of 48 Ci
       units open moves the coefficient by +1.06 %, to +0.63 % to +0.74 %,
       a predicted miss (the int1 sizing datasheet, section 4); the coef
       bench exists, and the tile and the case are not built yet
       (``gopsat:fault:open_fb_unit:coef``,
       ``gopsat:check-predict:open_unit``)
   * - DR4
     - Swapping p1 and p1e moved the coefficient of a bottom-plate sampler
       only from -0.26 % to -0.46 % at ss and 1.08 V.
     - medium
     - The tool predicts the shift and the coef bench takes the worst level.
       A fault inside the row is listed with its figure, and switches are not
       enlarged to show it.
     - ``gopsat size`` predicts +0.19 % to +0.28 % with the phases
       swapped, and the switches are sized without regard to it; on the
       schematic the coef bench moves from -0.13 % to +0.35 % at tt, a
       listed miss inside the row (``int1:faults:early_phase_swapped``)
   * - DR5
     - A native nfet_03v3_nvt conducts 34 uA at tt with its gate, source and
       body at 0 V, so a native switch near ground stays on.
     - high
     - Off current is tabulated from VGS = 0 V down to -VDD, off_leak uses
       it, and a native switch is allowed only where both terminals stay
       above its off bound at ff.
     - the tables hold the off current from VGS = 0 V down to -VDD
       (``tests/tables.test``), checked against a second ngspice run
       (``tests/extract.test``), and off_leak reads it at the worst L
       (``tests/equations.test``); the prediction case leak_nvt holds a
       native switch off across the input range at ff_hv, and its two points
       are listed misses held in bands about 2.5 times high, because the
       rows leave out the body effect, while leak_nvt_body, with the body on
       the source, passes within 10 %, as does leak_nvt_vsb, which gives
       off_leak the source-to-body bias (``make check-predict``); the sizing
       rejects every switch type whose off current at any corner and level
       exceeds its limit, so S2 and S4 near ground are lvt, and S1 and S3
       are native only where they hold off (``tests/size.test``,
       the int1 sizing datasheet, section 2)
   * - DR6
     - nfet_03v3_nvt has model bins only from L = 0.5 um to 0.908 um, and one
       out-of-bin instance stops the whole extraction deck.
     - high
     - Sizes are swept only inside the bins read from the model files, and
       the sizer clamps to them. A test instantiates every device the tool
       can emit.
     - the swfinger cells refuse sizes outside the bins
       (``tests/swfinger.test``); the extraction checks its sizes before it
       writes the deck, and every size the tool can emit runs at each corner
       (``tests/extract.test``)
   * - DR7
     - The sampled integrator output is a random walk, so its variance about
       the mean reads about 15 dB high, and flicker was not counted.
     - high
     - The output is referred to the input through the pole and a1, the
       white part comes from trnoise sources and the flicker part from the
       .noise density. Clock edges stay off the trnoise grid, and the sizing
       keeps 53 uVrms.
     - the sizing holds the predicted total at 53 uVrms or less at every
       corner; the noise bench refers the record across Ci to the input
       through a1 with the pole taken as 1, takes the flicker part from the
       .noise density (``tests/bench_noise.test``), and keeps its clock
       edges 5 ps or more off the trnoise grid; the switch parts are
       integrated in static phases, because the trnoise grid cannot
       resolve them (``gopsat:bench:noise-switches``)
   * - DR8
     - Seven corners need about 95 minutes on 2 cores against 60 for CI.
     - high
     - The lock holds three corners, the other crossings run outside CI, and
       CI fails past 60 minutes.
     - ``.ci/run`` stops with a failure past 3600 s; the crossings are not
       run yet (``gopsat:crossings``)
   * - DR9
     - An ideal second-order loop gives about 55 dB at -6 dBFS and OSR 32, so
       the 60 dB row can never gate, and the loop ignores swing.
     - high
     - The sndr bench prints the ideal loop's SNDR, a goal keeps the loss at
       1 dB or less, full scale follows the ss_lv swing, and the loop uses
       gain and coefficient at the largest output.
     - full scale follows the ss_lv swing and the loop's peak state in
       ``gopsat size`` (``tests/size.test``); the sndr bench and the study
       are not built yet (``int1:spec:sndr``, ``gopsat:sndr-study``)

2. Cases of the second review
=============================

A second reading of the plan and the specification gave four more cases. No
simulation was run for them, because none of the benches they concern exists
yet. Each case holds for the plan as written, so each rule is carried in the
pending row of the part that must obey it. The cases are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - SR1
     - When the tool leaves p2 high for less than 11 ns, an output that never
       enters the 0.1 % band is printed as the end of the p2 window and
       passes the settle row. switch_w_div8 would pass the same way.
     - high
     - An output that is outside the band at the end of p2 is printed as one
       full clock period (25 ns), which always fails the row.
     - the settle post prints 25 ns for an output outside the band at
       the end of its window (``settle-p2-just-late``,
       ``settle-p1-just-late`` in ``tests/bench_settle.test``), and
       ``switch_w_div8`` reads 25 ns at tt and ss_lv on the schematic
   * - SR2
     - The coef bench divides the step by the sampled input alone, so d and
       db exchanged at S3 pass every row, and the settle step never meets the
       DAC at the opposite reference.
     - high
     - The coef bench runs with refp apart from refn and both decisions, and
       checks sign and size of the step against Cs/Ci times the input minus
       the DAC level. The settle bench steps a full-scale input against the
       opposite DAC level.
     - the coef bench fits both decisions with refp apart from refn and
       fails a wrong sign of k or of the decisions' difference
       (``bench_coef-k-sign``, ``bench_coef-decision-sign``); int1 with d
       and db exchanged at S3 reads -170 % at tt
       (``bench_coef-dac-polarity``); the settle bench samples +FS and
       integrates against -FS (``settle-decks-input-change``)
   * - SR3
     - int1 is sized and benched without the sampling capacitors of int2.
       With 0.25 pF per side, tau_amp grows from 0.76 pF/gm to 1.16 pF/gm, so
       a 10 ns settle becomes about 15 ns in the modulator.
     - high
     - int2's sampling capacitance, wiring and sampling phase become design
       targets, the sizing includes them, and every int1 bench connects that
       switched load.
     - int2's branch is a design target, and the sizing takes its load in p1
       and its kick into the recovery (the int1 sizing datasheet, section 2);
       every int1 bench carries the branch as int2 will build it
       (``bench-int2-load`` in ``tests/bench.test`` and each bench's deck
       tests)
   * - SR4
     - A coefficient that falls with the square of the input (0 % to -1.9 %
       at full scale) passes the coef row, but its third harmonic at
       -6 dBFS is -58.5 dB, which the behavioural loop never sees.
     - medium
     - The sndr bench measures the extracted step at several input levels
       with both decisions and uses that curve as int1's characteristic in
       the loop.
     - not built yet (``int1:spec:sndr``)

3. Findings of the second review
================================

One fresh reviewer read the changed plan. Its five findings are given in
the following table with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - The coefficient error divides by a step that is zero at full-scale
       input against refp.
     - high
     - Per decision a least-squares line step = k (Vin - Vdac) + c, the
       error k/(Cs/Ci) - 1, signs checked, c printed as an offset.
     - the coef post fits a line per decision and divides by no step, and
       an ideal integrator with Vin = Vdac among its points reads 0 %
       (``bench_coef-ideal``, ``bench_coef-exact``)
   * - DR11
     - One tone's SNDR scatters by about 1 dB, more than the loss goal.
     - high
     - The real and ideal loops run over the same eight or more tones, and
       power averages are compared.
     - not built yet (``int1:spec:sndr``, ``gopsat:sndr-study``)
   * - DR12
     - switch_w_div8 passes when the measured p1 starts at the input level.
     - high
     - The measured p1 starts with the bottom plate at the opposite DAC
       level.
     - the settle bench holds every start for two cycles with
       Vin = Vdac at the opposite level before the measured one
       (``settle-decks-input-change``, ``settle-decks-schedule``); with S1
       and S2 at one finger each the bench reads 25 ns at tt and ss_lv, as
       ``gopsat size`` predicts, and 9.74 ns at ff_hv, a predicted miss;
       the clean design now misses the settle row at tt and ss_lv too, so
       the fault cannot be judged there until the sizing meets the row
       (``int1:faults:switch_w_div8``, the int1 testbenches datasheet,
       section 3)
   * - DR13
     - The noise bench counts output noise that is never stored on Ci.
     - high
     - The bench samples the voltage across Ci.
     - the noise bench samples the voltage across Ci; on an ideal int1
       (``tests/cases/noise/ideal_loop.spice``) the record across Ci reads
       within 15 % of the stored noise and the output's own record reads
       more than four times higher, and a switched RC reads its in-band
       kT/C within 5 % (``tests/bench_noise.test``); on int1 the record
       still holds 0.06 to 0.13 of the summing node's noise in p1, so the
       OTA's part errs high
   * - DR14
     - The int2 load understates the kick and the recovery is judged too
       late.
     - high
     - int2's branch is modelled as built, int1 starts at its peak state,
       and ts_p1_ns is held by a goal before p1e falls.
     - ``gopsat size`` sizes the OTA for the kick and predicts the
       recovery at every corner; the settle bench starts int1 at each of
       its starting states with int2's DAC level opposite, prints the worst
       ts_p1_ns, and the design row settle_p1 holds it under 11.55 ns:
       7.44, 8.11 and 6.88 ns at tt, ss_lv and ff_hv on the schematic (the
       int1 testbenches datasheet, sections 3 and 4)

4. Review of the phase-margin target
====================================

The first int1 netlist, with all cascodes at L = 2 um, rang in an int1
transient, because the sizing held no stability target. A phase-margin
target was added to the sizing, and one fresh reviewer read that change
before the benches were signed off. Its seven findings are given in the
following table with what was done and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PM1
     - The load node's pole was counted in the loop, although no
       differential signal passes through it, and the crossover was found
       with the fold pole's roll-off. A 2 um NMOS cascode with a 0.35 um
       PMOS cascode read about 30 degrees on that model and 13 to 21 degrees
       in ngspice.
     - high
     - The margin is taken at the unity-gain frequency of the worse loop
       with the fold pole alone, and the target is 60 degrees.
     - ``size-phase-margin-hand``, ``size-phase-margin-worse``,
       ``size-phase-margin-long-cascode`` and ``size-phase-margin-ngspice``
       (the prediction at tt within 10 degrees of the dcgain bench) in
       ``tests/size.test``
   * - PM2
     - Nothing gated the margin, and the p1 loop was never measured.
     - high
     - The dcgain bench measures both loops, and the rows loop_p1 and
       loop_p2 hold each at 60 degrees or more. signoff's goals see only a
       run's own figures, so the holds are rows of the design.
     - ``dcgain-loop-p1``, ``dcgain-loop-p2``, ``dcgain-worse-p1``,
       ``dcgain-worse-p2`` in ``tests/bench_dcgain.test``, and the rows in
       ``signoff run``
   * - PM3
     - The sizing datasheet stated the model's bias wrongly and named no
       run.
     - high
     - The limits section of the sizing datasheet says that the junctions
       lower the margin, and the predictions datasheet compares the
       predicted and measured margins.
     - the int1 sizing datasheet, section 5, and the prediction check
       datasheet, section 6
   * - PM4
     - The gain margin was given up for the false pole.
     - medium
     - The sizing was run again with the corrected model, and the gain
       margin (49.5 dB) and its reason are written beside the target.
     - ``design/int1.tcl``; the dcgain bench measures 51.5 to 52.6 dB
   * - PM5
     - The plan's sizing procedure, its equations, its prediction check
       and its benches do not name the phase margin.
     - medium
     - Not done: the plan is kept outside this repository. The tool's
       datasheets describe the criterion.
     - the int1 sizing datasheet, section 2
   * - PM6
     - The model's unity-gain frequency reads high against the loops in
       ngspice.
     - medium
     - Not corrected. Only the margin is compared with a second
       simulation.
     - ``size-phase-margin-ngspice`` holds the margin, not the frequency
   * - PM7
     - The bench's loop used nominal Ci and Cs and left out Ci's bottom
       plate.
     - low
     - The loops are built from kit MIM units, which follow the corner,
       with a bottom plate on each.
     - ``dcgain-units`` in ``tests/bench_dcgain.test``

5. Findings of the third review
===============================

The sized int1 was taken apart on its schematic at the three corners by
two readers, one with decks of its own, written apart from the project's
benches, and one with operating points and parasitic variants of the
netlist. Their eleven findings are given in the following table with the
test or run that covers each. The benches see every finding, and the
sizing was changed for each. The rows that the sized design still misses
stand in ``signoff/pending`` with their figures and reasons.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - With 3 of 29 sink fingers on vcmfb, the SC CMFB left the output
       common mode +28, -21 and +63 mV off vcmo at tt, ss_lv and ff_hv,
       and the vcmfb fingers were in triode at ff_hv.
     - high
     - About half of the sink on vcmfb, or a replica reference at the fold
       node's VDS. The settle bench prints the output common mode against
       vcmo, held by the design row cm_error, and the dcgain bench runs at
       the common mode that the CMFB reaches.
     - the sizing predicts the mirrors' static error and puts sink fingers on
       vcmfb until it fits 7 mV (27 of 28), the vbn and vbp diodes are cascoded
       and the tail has its own diode over an input replica, and the CMFB gets
       a two-finger dummy on vcmfb; the dcgain bench's static balance reads
       +6.8, +3.7 and +10.3 mV at tt, ss_lv and ff_hv, but the settle bench's
       full-scale steps read +19.9, +12.6 and +29.0 mV in the sign-off run of
       2026-12-25 21:38 UTC, a miss (``int1:spec:cm_error``): the SC CMFB's
       one-to-one correction leaves the part of the sink current that moves
       with the output's level, and more loop gain needs an architecture change
       and its review
   * - DR16
     - Within 0.25 ns of p2e falling, the summing nodes reached -32, -15
       and -43 mV, against the sizing's rule of 50 mV above ground.
     - high
     - vcmi is chosen with S4's step included, and S4's charge is reduced
       where vcmi alone cannot hold the margin. The settle bench prints the
       lowest summing node over the cycle, held by the design row
       summing_floor.
     - S4 has a half-size dummy on p2eb and S3 one on p2b, whose charge had
       pulled the floating top plates to -360 mV; the settle bench's lowest
       summing node or top plate reads 90 to 102 mV in the sign-off run of
       2026-12-25 21:38 UTC, met (``settle-sum-*`` in
       ``tests/bench_settle.test``)
   * - DR17
     - The cascode bias diodes ignore the cascodes' body effect, so the
       sinks kept 32 to 38 mV and the loads 2 to 35 mV of VDS - VDSAT.
     - high
     - The bias diodes are sized with the cascodes' own L and body effect.
       The dcgain bench prints the least VDS - VDSAT, held by the design
       row headroom.
     - the tables hold ID against VSB (id_w_body), ``gopsat::eq::vgs_body``
       reads the cascodes' VGS from them (``cascode_vgs_*`` cases of the
       prediction check, within 0.26 %), and the vbpc diode also takes the PMOS
       cascode's lower current at the output's top; headroom reads 45.1, 32.0
       and 53.5 mV at tt, ss_lv and ff_hv in the sign-off run of 2026-12-25
       21:38 UTC, a miss at tt and ss_lv in the loads (``int1:spec:headroom``)
   * - DR18
     - The netlists give no junction areas, so the models leave out every
       drain and source junction, and the schematic settling does not
       bound the extracted one.
     - high
     - Every finger carries ad, as, pd and ps as the kit's symbols compute
       them, the extraction tabulates junction capacitance, and the sizing
       includes it.
     - the netlist writer and the leaf schematics give every kit
       transistor its finger's ad, as, pd and ps (``netlist-junction-cards``
       in ``tests/netlist.test``), the tables hold cj_area and cj_perim
       (``junction_*`` cases of the prediction check), and the sizing loads
       the output and fold nodes with them
   * - DR19
     - The settle bench's one start (-0.187 to -0.049 V) read 9.04 ns at
       tt in the review's deck, where a step from -0.070 to +0.068 V took
       9.78 ns.
     - high
     - The settle bench takes the worst of at least five starting states
       across the output range in both directions, each with the
       full-scale step.
     - the settle bench runs five starts each way, nine in the long form
       (``settle-decks-schedule``, ``settle-schedule-starts``,
       ``settle-worst-start``, ``settle-worst-start-down``,
       ``settle-worst-phases``); the worst start reads 7.68, 9.49 and 7.55 ns
       at tt, ss_lv and ff_hv in the sign-off run of 2026-12-25 21:38 UTC, met
       there and at most 10 ns at ss_lv (see ST1 for ss at 1.32 V)
   * - DR20
     - With Vin equal to the DAC level the output still moved with the
       decision, a DAC-path gain of -1.06 % at tt against -0.31 % on the
       input path, and coef judged only the input path.
     - high
     - The DAC path's gain follows from the difference of c between the
       decisions over the DAC step, and err_pct is the worse path.
     - the coef post prints err_in_pct, err_dac_pct and the worse as err_pct
       (``bench_coef-dac-path``, ``bench_coef-path-*``,
       ``bench_coef-dac-past-high``, ``bench_coef-dac-past-low`` in
       ``tests/bench_coef.test``); coef reads -0.40, -0.40 and -0.51 % at tt,
       ss_lv and ff_hv in the sign-off run of 2026-12-25 21:38 UTC, met
   * - DR21
     - Raising vcmi alone fails at ff_hv, because S4 grows as its overdrive
       falls, and a complementary S4 has no PMOS channel at this level.
     - high
     - A half-size dummy on p2eb, vcmi from the worse of the two edges of
       p2, S4 sized again at that vcmi.
     - the sizing takes vcmi from the edge where S4 closes with Cin and Ci
       in series with the output load (0.2 V), sizes S4 at it, and gives
       S4 a half-size dummy on p2eb; summing_floor judges the result (see
       DR16)
   * - DR22
     - The settle margin was taken on a prediction that reads 12 to 18 %
       under the bench.
     - high
     - The design is sized until the bench's worst-start figure at ss_lv
       is at most 10 ns, through a committed calibration table.
     - ``design/int1.calibration.tsv`` holds the settle bench's figure and
       the prediction per corner from the sign-off run of 2026-12-25 21:21
       UTC, the sizing holds the calibrated figure 5 % under 10 ns, and
       ``gopsat calibration check`` after the sign-off fails CI past 5 %
       (``tests/calibration.test``)
   * - DR23
     - At ss_lv the full scale fills the output stack's range with 0.5 mV
       to spare, vcmo sits at VDD/2 off the stack's centre, and no row
       sees the cascodes' VDS move with the output.
     - high
     - vcmo at the stack's centre, full scale from the range less the
       common-mode window, and both cascodes in the headroom row.
     - vcmo is 0.481 VDD, the centre of the stack at ss_lv, the full scale
       is 0.247 V, the range less 10 mV at each end, and both cascodes are
       in the dcgain bench's headroom figure at the output's two peaks
       (``dcgain-least-cascode``)
   * - DR24
     - Read at the end of p2, the common mode holds S4's kick of 130 to
       200 mV, whatever the CMFB does.
     - medium
     - The common mode is averaged over the last 1 ns before p2e falls,
       and its excursion over the cycle is printed apart.
     - the settle post averages the common mode over the last 1 ns
       before p2e falls and prints vocm_low_mv and vocm_high_mv apart
       (``settle-cm-hand``, ``settle-cm-excursion``), and the settle deck
       starts the CMFB's refresh capacitors between vcmo and the sink
       bias
   * - DR25
     - A sizing that reads an extraction back finds none on a clean clone,
       so ``make test`` either fails or sizes from estimates.
     - medium
     - Bench figures and net capacitances are kept in a committed
       calibration table that the sizing reads, and a check after the
       sign-off holds the table to fresh figures within 5 %.
     - the sizing reads only the committed table, named in the targets,
       and ``make test`` sizes the committed design from it on a clean
       clone; the net capacitances join it with the tiles

6. Findings after the third review
==================================

Runs outside the project's benches gave the finding in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ST1
     - From int1's steady state, the full-scale step misses 11 ns at ss
       with 1.32 V, and with 1.08 V at -40 C and 85 C; the settle bench
       starts from .ic two cycles before.
     - high
     - none yet
     - ``int1:spec:settle`` and ``gopsat:crossings`` in
       ``signoff/pending``
