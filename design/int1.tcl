# ------------------------------------------------------------------------------
# int1.tcl: int1 design targets
# ------------------------------------------------------------------------------
# Read by gopsat size in a safe interpreter. The corners, supplies and limits
# come from the limits file named here.

limits       signoff/int1.limits.toml
kit          sky130
calibration  design/int1.calibration.tsv

# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------

target fs                40e6           Hz
target osr               32             1
target tone_dbfs         -6             dBFS
target loop_samples      16384          1
target loop_cycles       17             1
target sndr_cycles       {17 19 23 29 31 37 41 43}  1
target a1_choices        {1/2 1/3 1/4}  1
target a2                0.5            1
target swing_corner      ss_lv          -

# A designer's choice: the noise target at -6 dBFS of this full scale
# leaves 63 dB of SNR, 3 dB over the sndr row.
target full_scale_least  0.22           V

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# kT/C share of the noise power; the OTA's white and flicker noise get the
# rest. A designer's choice: at 0.36 no OTA met the noise target together
# with the calibrated settle (the nearest read 53.05 uVrms at ff_hv), and
# of 0.3 and 0.25 the larger share needs less current (323 against 377 uA).
target noise_share       0.3            1

# ------------------------------------------------------------------------------
# int2 input branch
# ------------------------------------------------------------------------------

target cs2_ratio         0.5            1
target int2_wiring       20e-15         F
target int2_switch       S1             -

# ------------------------------------------------------------------------------
# Design margins, each at its worst corner
# ------------------------------------------------------------------------------

# The gain model reads 1.0 to 3.2 dB under the dcgain bench, so 49 dB
# predicted keeps at least 3 dB over the row at the output's extremes,
# where the cascodes sit at their drops.
target gain_least         49            dB

# The settle bench's worst start, as the calibration table scales the
# prediction, leaves 0.5 ns for the tile and 0.5 ns of margin under the row.
target settle_most        10e-9         s
target coef_most          0.01          1
target noise_most         53e-6         Vrms
target current_most       450e-6        A
target phase_margin_least 60            deg

# ------------------------------------------------------------------------------
# Clocks and switches
# ------------------------------------------------------------------------------

target clock_edge        50e-12         s
target nonoverlap        0.5e-9         s
target early_lead        0.4e-9         s
target switch_share      0.15           1

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

# The bias branches run at half of ibias, a designer's choice: they cost
# 15 uA of the current, and a smaller share leaves the diodes in weak
# inversion, where their VGS spreads most over the corners.
target ibias             10e-6          A
target bias_share        0.5            1
target gm_id_inputs      {11 12 13 14}  1/V
target gm_id_sink        9              1/V
target gm_id_ncascode    20             1/V
target gm_id_load        10             1/V
target gm_id_pcascode    12             1/V

# The headroom row's bound, so a designer's choice held by a row
target vds_margin        0.05           V

# Cascode branch current over the input pair's, a designer's choice: it
# sets the slewing current in p2 against the sinks' noise share, and the
# search was not extended to it because each sizing takes minutes.
target branch_ratio      0.4            1

# The sizing starts the vcmfb fingers at this share of the sink and adds
# fingers until the static common-mode error fits half the cm_error row's
# window.
target cmfb_share        0.5            1
target cm_window         0.01           V
target routing_factor    2.0            1
