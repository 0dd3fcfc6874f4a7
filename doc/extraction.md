# Device extraction

## 1. Design

GOPSAT takes its device figures from ngspice runs of the SKY130 models, not
from the model cards. One deck per process corner (tt, ss, ff, sf, fs) loads
`libs.tech/combined/sky130.lib.spice` once at 27 C and sweeps every device in
that run. The sweeps are fitted in Tcl by least squares and written to
`tables/<corner>.tsv`, which the sizing equations read through
`gopsat::tables::value`.

Every transistor is drawn at W = 2 um. The swept sizes are given in the
following table.

| Device | L (um) | Note |
|---|---|---|
| sky130_fd_pr__nfet_01v8_lvt | 0.35, 0.5, 1, 2 | |
| sky130_fd_pr__pfet_01v8_lvt | 0.35, 0.5, 1, 2 | |
| sky130_fd_pr__nfet_03v3_nvt | 0.5, 0.6, 0.8 | model bins end at 0.908 um |
| sky130_fd_pr__cap_mim_m3_1 | 4.85 x 4.85 and 20 x 20 | fitted, and checked at 10 x 4.85 |

Every size is checked against the bins of the model file before the deck is
written. All transistors share one gate, one drain and one body source, and
each has its own drain and gate ammeter. The PMOS nodes are driven through
unity inverting controlled sources, so one sweep serves both polarities and
every PMOS voltage, current and gm in the tables is a magnitude. Junction
areas are left at zero, except in the junction runs.

The measurements are listed in the following table.

| Quantity | Bias | Method |
|---|---|---|
| VTH | VDS = 50 mV, VSB = 0 to 1.2 V in 0.2 V steps | VGS at peak gm minus ID/gm minus VDS/2, from a 5 mV VGS sweep, with the model's internal gm |
| VTH0, gamma, 2phiF | as VTH | straight line of VTH against sqrt(2phiF + VSB), 2phiF searched from 0.4 to 1.2 V |
| muCox | VDS = 50 mV, VSB = 0 | internal gm at its peak times L/(W VDS), with drawn W and L |
| theta, n, VTH shift | as VTH | switch conduction model fitted to ID in ln every 20 mV of VGS, from 0.2 V below VTH(VSB) up to 1.32 V (section 3) |
| Cov | VDS = 0, VGS = -1.0 V | gate-drain capacitance per um of W from a 1 MHz AC run |
| Cox | VDS = VSB = 0, VGS = 1.2 V | slope of Cgg/W against L over the swept lengths, from a 1 MHz AC run |
| gm/ID, ID/W, gm/gds, fT | VDS = 0.6 V, VGS in 0.05 V steps up to 1.3 V | slopes of the terminal current, and Cgg from the AC gate current |
| gm/gds | VDS = 0.15, 0.25 and 0.4 V, VGS as above | as at 0.6 V, from sweeps 5 mV either side of each VDS |
| K, af | VDS = 0.6 V, VGS = 0.6, 0.8 and 1.0 V | input-referred `.noise` density from 1 Hz to 100 Hz, less the white part read at 100 MHz, as a line in log-log |
| noise factor | VDS = 0.6 V, VGS = 0.6, 0.8 and 1.0 V | input-referred `.noise` density at 100 MHz times the terminal gm, over 4kT |
| Ioff | VGS = 0 to -1.32 V in 0.11 V steps, VDS = 0.05, 0.66 and 1.32 V | drain current per um of W |
| Ioff with body bias | VSB = 0.33 and 0.66 V, VGS and VDS as Ioff | drain current per um of W, with the body lowered below the source |
| ID/W with body bias (id_w_body) | VSB = 0.1, 0.2, 0.3 and 0.4 V, VDS = 0.6 V, VGS as ID/W | drain current per um of W, with the body lowered below the source, at every swept L of the lvt devices |
| junction (cj_area, cj_perim) | reverse bias 0, 0.3, 0.6, 1.0 and 1.32 V, device off | drain capacitance of one finger with the kit symbol's ad and pd at W = 0.5 and 4 um, each less a twin with zero areas, split into per um2 of ad and per um of pd less W, checked at W = 2 um |
| MIM | library sections of the corner, hh and ll | capacitance per area and per perimeter from a 1 MHz AC run |
| bottom plate | Magic extraction of `unitcap` | capacitance from the bottom plate to substrate per area and per perimeter |

VTH and muCox use the model's internal gm (`@m...[gm]`), not the slope of
the terminal current. Every extraction deck sets gmin to 1e-15 S. The
ngspice default of 1e-12 S would add 0.66 pA/um to the off current at
VDS = 1.32 V. At 1e-15 S it adds 0.66 fA/um, which is part of the floor of
5.7 fA/um tabulated at VGS = -1.32 V and VDS = 1.32 V. The deck also sets
abstol to 1e-16 A. A DC sweep starts each point from the last solution and
stops within abstol, so at the default of 1e-12 A it read the native off
current at VGS = -0.77 V and VDS = 50 mV as 2.30e-14 A/um, against
8.76e-14 A/um from a single operating point.

Cov is taken with the channel accumulated at VGS = -1.0 V, where it is the
overlap alone. At VGS = 0 the lvt gate-drain capacitance still equals Cdg and
grows by about 0.25 fF/um per um of L (tables of 2026-12-25 at 04:37 UTC,
which held that row), so it holds channel charge and is not tabulated. Every
user of Cov reads the -1.0 V row.

Cox is the gate capacitance per area of the channel in strong inversion.
The overlaps, the fringe and any offset between drawn and electrical L add
the same Cgg/W at every L, so the slope leaves them out without a model of
their bias dependence. One value per device is tabulated, with `-` as L.

The gm/ID tables start at VGS = 0.1 V for the lvt devices and at -0.4 V for
the native device. The flicker density is K/(W L f^af) in V2/Hz, with W and L
in um and f in Hz, so K is given in V2um2.

The channel noise factor (thermal_gamma) is the drain current density over
4kT gm. The input-referred density is that drain density over gm squared,
so its white part times gm over 4kT gives the factor. The white part is read
at 100 MHz, the top of the `.noise` sweep, and gm is the terminal slope at
VDS = 0.6 V.

## 2. Tables

Each table starts with a line naming the generator, the model file relative
to `PDK_ROOT` and the corner, followed by two comment lines on the sign
convention and the source of the rows. The columns are listed in the
following table.

| Column | Content |
|---|---|
| device | kit device name |
| l_um | drawn L in um, `-` for the MIM and for cox |
| quantity | vth, vth0, gamma, 2phif, mucox, theta, slope_factor, vth_shift, cov, cox, gm_id, id_w, id_w_body, gm_gds, ft, ioff, ioff_body, flicker_k, flicker_af, thermal_gamma, cj_area, cj_perim, c_area, c_perim, c_area_high, c_perim_high, c_area_low, c_perim_low, cbot_area, cbot_perim |
| vgs, vds, vsb | bias in V, `-` where it does not apply |
| value | SI value, six digits |
| unit | unit of the value |

`gopsat::tables::value table device l quantity ?vgs V? ?vds V? ?vsb V?`
interpolates in VGS and never extrapolates. The currents (id_w, id_w_body,
ioff and ioff_body) are interpolated linearly in their logarithm, because they rise
exponentially with VGS below threshold, and every other quantity linearly.
A current at or below zero on either side of the requested VGS is an error
that names the file. VDS and VSB must match a tabulated bias, so a lookup of
gm_gds needs vds and one of ioff_body needs vds and vsb. The ioff rows hold
VSB = 0 and the ioff_body rows hold the other levels. A missing file, a
garbled row, a missing column or a NaN is an error that names the file and
line.

## 3. Fitted values

The threshold and mobility figures at L = 0.5 um are given in the following
table.

| Device | Corner | VTH0 (V) | gamma (V0.5) | 2phiF (V) | muCox (uA/V2) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | tt | 0.535 | 0.295 | 0.71 | 258.8 |
| nfet_01v8_lvt | ss | 0.560 | 0.295 | 0.72 | 246.4 |
| nfet_01v8_lvt | ff | 0.510 | 0.293 | 0.71 | 271.5 |
| nfet_01v8_lvt | sf | 0.498 | 0.294 | 0.71 | 260.2 |
| nfet_01v8_lvt | fs | 0.572 | 0.295 | 0.71 | 257.0 |
| pfet_01v8_lvt | tt | 0.592 | 0.268 | 1.20 | 77.4 |
| pfet_01v8_lvt | ss | 0.632 | 0.331 | 1.20 | 72.0 |
| pfet_01v8_lvt | ff | 0.565 | 0.206 | 1.20 | 83.0 |
| pfet_01v8_lvt | sf | 0.661 | 0.369 | 1.20 | 73.3 |
| pfet_01v8_lvt | fs | 0.562 | 0.165 | 1.20 | 81.9 |
| nfet_03v3_nvt | tt | -0.116 | 0.179 | 1.20 | 349.8 |
| nfet_03v3_nvt | ss | -0.080 | 0.196 | 1.20 | 312.4 |
| nfet_03v3_nvt | ff | -0.154 | 0.162 | 1.20 | 393.6 |
| nfet_03v3_nvt | sf | -0.182 | 0.180 | 1.20 | 374.0 |
| nfet_03v3_nvt | fs | -0.051 | 0.178 | 1.20 | 328.9 |

The overlap capacitance at VGS = -1.0 V, the flicker figures at
VGS = 0.8 V and the off current at VGS = 0 and VDS = 1.32 V, with VSB = 0,
0.33 and 0.66 V, all at L = 0.5 um, are given in the following table. The
body-biased columns come from the run in section 8.

| Device | Corner | Cov (fF/um) | K (V2um2) | af | Ioff (A/um) | Ioff, VSB = 0.33 V (A/um) | Ioff, VSB = 0.66 V (A/um) |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | tt | 0.242 | 1.26e-09 | 1.20 | 8.42e-13 | 1.05e-13 | 2.26e-14 |
| nfet_01v8_lvt | ss | 0.233 | 1.05e-09 | 1.20 | 3.90e-13 | 5.01e-14 | 1.32e-14 |
| nfet_01v8_lvt | ff | 0.251 | 1.50e-09 | 1.20 | 1.82e-12 | 2.30e-13 | 4.42e-14 |
| nfet_01v8_lvt | sf | 0.242 | 1.64e-09 | 1.20 | 2.40e-12 | 3.06e-13 | 5.76e-14 |
| nfet_01v8_lvt | fs | 0.242 | 9.36e-10 | 1.20 | 2.97e-13 | 3.89e-14 | 1.13e-14 |
| pfet_01v8_lvt | tt | 0.020 | 3.37e-11 | 0.88 | 2.05e-10 | 2.26e-11 | 3.07e-12 |
| pfet_01v8_lvt | ss | 0.019 | 3.77e-11 | 0.88 | 1.74e-11 | 1.58e-12 | 1.94e-13 |
| pfet_01v8_lvt | ff | 0.021 | 2.99e-11 | 0.88 | 2.22e-09 | 3.10e-10 | 4.89e-11 |
| pfet_01v8_lvt | sf | 0.020 | 4.02e-11 | 0.88 | 4.38e-12 | 3.69e-13 | 4.65e-14 |
| pfet_01v8_lvt | fs | 0.020 | 2.75e-11 | 0.88 | 8.58e-09 | 1.45e-09 | 2.55e-10 |
| nfet_03v3_nvt | tt | 0.270 | 8.84e-10 | 1.00 | 2.26e-05 | 1.86e-05 | 1.51e-05 |
| nfet_03v3_nvt | ss | 0.258 | 8.57e-10 | 1.00 | 1.52e-05 | 1.14e-05 | 8.28e-06 |
| nfet_03v3_nvt | ff | 0.283 | 9.16e-10 | 1.00 | 3.15e-05 | 2.75e-05 | 2.38e-05 |
| nfet_03v3_nvt | sf | 0.271 | 9.06e-10 | 1.00 | 3.40e-05 | 2.94e-05 | 2.54e-05 |
| nfet_03v3_nvt | fs | 0.269 | 8.65e-10 | 1.00 | 1.29e-05 | 9.47e-06 | 6.68e-06 |

The gate capacitance per area in strong inversion, Cox in fF/um2, is given
in the following table.

| Device | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 7.44 | 7.43 | 7.45 | 7.45 | 7.43 |
| pfet_01v8_lvt | 7.47 | 7.41 | 7.52 | 7.36 | 7.55 |
| nfet_03v3_nvt | 2.82 | 2.82 | 2.82 | 2.82 | 2.81 |

The native device is on at VGS = 0 V, so its off current there is a channel
current. At tt it conducts 3.2 uA/um at VDS = 50 mV. At VDS = 1.32 V it still
leaks 0.10 uA/um at VGS = -0.33 V and 26 pA/um at -0.66 V. With the source
0.33 V above the body the lvt devices at VGS = 0 leak 8 (NMOS) and 9 (PMOS)
times less at tt, and the native device, still on, 1.2 times less.

`gopsat::eq::off_leak table device w vgs vds ?vsb?` takes the source-to-body
bias as a magnitude, 0 by default. Between VSB = 0 (the ioff rows) and
0.33 V, and between 0.33 and 0.66 V, it interpolates linearly in the
logarithm of the current. Above 0.66 V it uses the 0.66 V rows, which bound
the current from above because it falls as VSB rises (section 7 gives the
exception at the floor). The call carries no L, so the L that leaks most is
taken, as at VSB = 0.

The noise factor and gm/gds at VGS = 0.8 V and L = 0.5 um, from the tables
of the run in section 8, are given in the following table. At VDS = 0.15 V
every device is in triode at this bias, and the native device is in triode
at 0.6 V as well, so its factor is that of a triode channel. Over every
device, L, VGS and corner the tables hold noise factors from 0.50 to 4.84.

| Device | Corner | Noise factor | gm/gds at VDS = 0.15 V | gm/gds at VDS = 0.6 V |
|---|---|---|---|---|
| nfet_01v8_lvt | tt | 1.74 | 1.26 | 49.7 |
| nfet_01v8_lvt | ss | 1.76 | 1.55 | 55.5 |
| nfet_01v8_lvt | ff | 1.72 | 1.05 | 44.4 |
| nfet_01v8_lvt | sf | 1.73 | 0.98 | 43.4 |
| nfet_01v8_lvt | fs | 1.76 | 1.73 | 56.7 |
| pfet_01v8_lvt | tt | 0.90 | 0.71 | 13.3 |
| pfet_01v8_lvt | ss | 0.91 | 1.03 | 18.2 |
| pfet_01v8_lvt | ff | 0.91 | 0.55 | 9.4 |
| pfet_01v8_lvt | sf | 0.90 | 1.39 | 19.9 |
| pfet_01v8_lvt | fs | 0.93 | 0.48 | 7.5 |
| nfet_03v3_nvt | tt | 2.41 | 0.13 | 2.3 |
| nfet_03v3_nvt | ss | 2.31 | 0.14 | 2.5 |
| nfet_03v3_nvt | ff | 2.52 | 0.12 | 2.2 |
| nfet_03v3_nvt | sf | 2.62 | 0.12 | 2.2 |
| nfet_03v3_nvt | fs | 2.23 | 0.15 | 2.5 |

The switch on resistance is modelled by the channel conductance at
VDS = 0,

    G = muCox (W/L) Veff / (1 + theta Veff)
    Veff = 2 n phit ln(1 + e^u) e^u / (1 + e^u),  u = (VGS - VTH(VSB) - dVTH) / (2 n phit)

Veff is the overdrive VGS - VTH - dVTH in strong inversion and
2 n phit exp((VGS - VTH - dVTH)/(n phit)) in weak inversion. VTH(VSB) is the
body-effect line, muCox the tabulated row and phit = kT/q at 27 C. theta, the
slope factor n and the shift dVTH are fitted at every VSB step of the triode
sweeps, by least squares on ln(ID), and tabulated as theta, slope_factor and
vth_shift. `gopsat::eq::ron_switch` interpolates them linearly in VSB and
holds the end steps below 0 and above 1.2 V.

The sweeps run at VDS = 50 mV, about two thermal voltages, so ID is not
G VDS. The model current follows the channel from source to drain, where
phit ln(Veff) + Veff/m falls by the channel voltage, with
m = 1 + gamma/(2 sqrt(2phiF + VSB)), and the mobility follows the local Veff.
In weak inversion ID is then G phit (1 - exp(-VDS/phit)), 0.44 times G VDS,
and in strong inversion at theta = 0 it is muCox (W/L) (Vov VDS - m VDS^2/2).

The EKV interpolation is used in place of n phit ln(1 + exp(Vov/(n phit))),
because its wider transition follows moderate inversion. A one-off fit of the
committed sweeps with both forms, on 2026-12-25 at 07:48 UTC, left ln(ID)
errors up to 0.21 (lvt NMOS at L = 2 um) and 0.27 (native device at
L = 0.8 um) with the plain form, against 0.11 and 0.17 with the EKV form.

The fitted figures at L = 0.35 and 0.5 um are given in the following table,
at VSB = 0 and at 0.6 V, the VSB of each device of a transmission gate at
mid-rail. dVTH is given at 0.6 V.

| Device | L (um) | Corner | theta at 0 (1/V) | theta at 0.6 V (1/V) | n at 0 | n at 0.6 V | dVTH (mV) |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.35 | tt | 0.151 | 0.182 | 1.42 | 1.36 | -14.0 |
| nfet_01v8_lvt | 0.35 | ss | 0.151 | 0.190 | 1.42 | 1.36 | -13.4 |
| nfet_01v8_lvt | 0.35 | ff | 0.151 | 0.176 | 1.42 | 1.36 | -14.8 |
| nfet_01v8_lvt | 0.35 | sf | 0.145 | 0.167 | 1.42 | 1.36 | -14.9 |
| nfet_01v8_lvt | 0.35 | fs | 0.157 | 0.197 | 1.41 | 1.36 | -13.1 |
| nfet_01v8_lvt | 0.5 | tt | 0.131 | 0.172 | 1.42 | 1.36 | -13.4 |
| nfet_01v8_lvt | 0.5 | ss | 0.131 | 0.179 | 1.42 | 1.36 | -13.1 |
| nfet_01v8_lvt | 0.5 | ff | 0.131 | 0.167 | 1.42 | 1.36 | -14.1 |
| nfet_01v8_lvt | 0.5 | sf | 0.127 | 0.160 | 1.42 | 1.36 | -14.2 |
| nfet_01v8_lvt | 0.5 | fs | 0.136 | 0.183 | 1.41 | 1.36 | -12.7 |
| pfet_01v8_lvt | 0.35 | tt | 0.223 | 0.210 | 3.64 | 2.81 | -78.3 |
| pfet_01v8_lvt | 0.35 | ss | 0.230 | 0.193 | 2.80 | 2.34 | -57.0 |
| pfet_01v8_lvt | 0.35 | ff | 0.191 | 0.204 | 4.96 | 3.71 | -99.7 |
| pfet_01v8_lvt | 0.35 | sf | 0.223 | 0.189 | 2.49 | 2.16 | -47.6 |
| pfet_01v8_lvt | 0.35 | fs | 0.169 | 0.202 | 5.99 | 4.43 | -114.3 |
| pfet_01v8_lvt | 0.5 | tt | 0.251 | 0.233 | 3.36 | 2.53 | -75.6 |
| pfet_01v8_lvt | 0.5 | ss | 0.251 | 0.204 | 2.68 | 2.20 | -55.0 |
| pfet_01v8_lvt | 0.5 | ff | 0.222 | 0.240 | 4.49 | 3.16 | -97.4 |
| pfet_01v8_lvt | 0.5 | sf | 0.227 | 0.185 | 2.43 | 2.07 | -44.1 |
| pfet_01v8_lvt | 0.5 | fs | 0.193 | 0.219 | 5.57 | 4.00 | -109.6 |
| nfet_03v3_nvt | 0.5 | tt | 0.620 | 0.680 | 1.48 | 1.39 | -4.0 |
| nfet_03v3_nvt | 0.5 | ss | 0.557 | 0.617 | 1.45 | 1.36 | -3.4 |
| nfet_03v3_nvt | 0.5 | ff | 0.689 | 0.750 | 1.52 | 1.41 | -4.9 |
| nfet_03v3_nvt | 0.5 | sf | 0.662 | 0.726 | 1.48 | 1.38 | -3.9 |
| nfet_03v3_nvt | 0.5 | fs | 0.582 | 0.641 | 1.49 | 1.39 | -4.1 |

The lvt PMOS turns on over about 0.5 V of VGS, and its gm keeps rising to
about 0.5 V above the extrapolated VTH. Its fitted n of 2 to 6 stands for
that slow turn-on and not for its subthreshold slope, so below the fit window
the model overstates the PMOS conduction. `ron_switch` is meant for switches
that are on.

## 4. MIM capacitor

The MIM figures are the same in every corner table, because the five
process sections all load the nominal capacitor parameters. The high and low
figures come from the sections `hh` and `ll`, which load
`parameters_cap_high.spice` and `parameters_cap_low.spice`. They are given
in the following table, together with the 4.85 um unit cell of `unitcap`.

| Figure | Source | Value | Unit cell |
|---|---|---|---|
| c_area | ngspice, nominal | 2.000 fF/um2 | 50.0 fF |
| c_perim | ngspice, nominal | 0.153 fF/um | |
| c_area_high | ngspice, section hh | 2.229 fF/um2 | 57.9 fF |
| c_perim_high | ngspice, section hh | 0.282 fF/um | |
| c_area_low | ngspice, section ll | 1.780 fF/um2 | 42.8 fF |
| c_perim_low | ngspice, section ll | 0.049 fF/um | |
| cbot_area | Magic extraction | 0.0116 fF/um2 | 1.22 fF |
| cbot_perim | Magic extraction | 0.0488 fF/um | |

The kit's model holds no bottom-plate parasitic. It is taken from Magic
extractions of `unitcap` drawn by `mag/unitcap.tcl` at the three MIM sizes,
with area and perimeter counted on the MIM itself, so the met3 margin of the
cell is folded into both figures. The same extractions report 2.15 fF from
the top plate to the bottom plate beyond the device and 0.62 fF from the top
plate to substrate for the unit cell. They are not tabulated.

## 5. Fit limits

Every fit is checked against its own sweep, and a figure outside its limit
stops the corner with an error that names the corner, the device, L and the
quantity. The limits and the worst figures over the five corners are given
in the following table.

| Check | Limit | Worst |
|---|---|---|
| ID against the peak-gm tangent within 50 mV of the peak, relative | 2 % | 1.74 % |
| VTH against its line in sqrt(2phiF + VSB) | 10 mV | 5.96 mV |
| model gm against the slope of the terminal current | 10 % | 6.88 % |
| flicker density against its line, in ln | 0.02 | 0.0025 |
| flicker over white at 100 Hz | 10 or more | 47.1 |
| Cgg/W against its line in L, relative to the least Cgg/W | 2 % | 1.19 % |
| ID against the conduction model over its window, in ln | 0.2 | 0.164 |
| MIM capacitance at the check size, relative | 0.5 % | 0.046 % |
| bottom-plate capacitance at the check size, relative | 2 % | 0.99 % |

## 6. Second measurement

A separate ngspice deck at tt biases one device of each type at L = 0.5 um
with VDS = 50 mV and VGS at its fitted VTH0 + 0.3 V, without the mirrored
PMOS nodes of the extraction deck. The fitted VTH0 is compared with the
model's own `vth`, and the triode current muCox (W/L) (VGS - VTH0 - VDS/2) VDS
with the simulated current. The results are given in the following table.

| Device | Fitted VTH0 (V) | Model vth (V) | Predicted ID (uA) | Simulated ID (uA) | Ratio |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.535 | 0.522 | 14.23 | 14.17 | 1.005 |
| pfet_01v8_lvt | 0.592 | 0.374 | 4.25 | 4.69 | 0.908 |
| nfet_03v3_nvt | -0.116 | -0.187 | 19.24 | 18.15 | 1.060 |

VTH0 may differ from the model's `vth` by 0.25 V and the current by 25 %.
The PMOS gm peaks near |VGS| = 1.3 V, so its extrapolated VTH sits 0.22 V
above the model's value. Both limits still catch a wrong sign, and a doubled
VTH0 is caught by the first. A halved VTH0 moves the bias of the second check,
which catches it together with any factor of 2 in muCox.

Cox is checked in the same way against devices of W = 5 um at two lengths
outside the sweep, biased at VGS = 1.2 V and VDS = 0. The step in Cgg between
the two lengths, divided by W and the step in L, must match the tabulated Cox
within 5 %. The results at tt are given in the following table.

| Device | Lengths (um) | Measured Cox (fF/um2) | Tabulated Cox (fF/um2) | Ratio |
|---|---|---|---|---|
| nfet_01v8_lvt | 0.75, 1.5 | 7.58 | 7.44 | 0.982 |
| pfet_01v8_lvt | 0.75, 1.5 | 7.47 | 7.47 | 1.001 |
| nfet_03v3_nvt | 0.55, 0.85 | 2.82 | 2.82 | 0.999 |

The flicker figures are checked against a device ten times the swept width
(W = 20 um, L = 0.5 um) at VGS = 0.8 V and VDS = 0.6 V. K/(W L f^af) at 10 Hz
must match the input-referred `.noise` density within 30 %. The bottom-plate
figures are checked against the met3 area and perimeter capacitances of the
kit's Magic technology file within 30 %. The results at tt are given in the
following table.

| Figure | Predicted | Second source | Ratio |
|---|---|---|---|
| nfet_01v8_lvt flicker at 10 Hz (V2/Hz) | 7.95e-12 | 8.52e-12 | 0.93 |
| pfet_01v8_lvt flicker at 10 Hz (V2/Hz) | 4.44e-13 | 5.44e-13 | 0.82 |
| nfet_03v3_nvt flicker at 10 Hz (V2/Hz) | 8.84e-12 | 8.58e-12 | 1.03 |
| bottom plate per area (aF/um2) | 11.6 | 12.37 | 0.94 |
| bottom plate per perimeter (aF/um) | 48.8 | 40.99 | 1.19 |

These figures come from `tclsh tests/extract.test` (cases second-3 and
second-4), run on 2026-12-25.

The saturation figures and the off current are checked against devices of
W = 4 um, twice the swept width, and L = 0.5 um in one deck of plain
operating points at tabulated biases, so no interpolation is involved. The
saturation figures are taken at VDS = 0.6 V, with gm and gds from the drain
current 10 mV either side of the bias in VGS and in VDS and Cgg from the AC
gate current at 1 MHz. Ioff is taken at VDS = 1.32 V and VGS = 0, or -0.66 V
for the native device, which is on at 0 V. The PMOS is driven by negative
sources instead of the mirrored nodes. Each figure must match the table
within 20 %. The results at tt, from cases second-5 to second-7 of
`tclsh tests/all.tcl extract` run on 2026-12-25 at 06:06 UTC, are given in
the following table, with the ratio of the tabulated to the measured figure.

| Device | Figure | VGS (V) | Tabulated | Measured | Ratio |
|---|---|---|---|---|---|
| nfet_01v8_lvt | gm/ID (1/V) | 0.70 | 9.899 | 9.678 | 1.023 |
| nfet_01v8_lvt | ID/W (uA/um) | 0.70 | 9.059 | 9.797 | 0.925 |
| nfet_01v8_lvt | gm/gds | 0.70 | 69.71 | 64.50 | 1.081 |
| nfet_01v8_lvt | fT (GHz) | 0.70 | 4.703 | 4.889 | 0.962 |
| nfet_01v8_lvt | Ioff (A/um) | 0 | 8.417e-13 | 8.397e-13 | 1.002 |
| pfet_01v8_lvt | gm/ID (1/V) | 0.80 | 4.640 | 4.899 | 0.947 |
| pfet_01v8_lvt | ID/W (uA/um) | 0.80 | 9.101 | 8.458 | 1.076 |
| pfet_01v8_lvt | gm/gds | 0.80 | 13.33 | 15.07 | 0.884 |
| pfet_01v8_lvt | fT (GHz) | 0.80 | 2.308 | 2.250 | 1.026 |
| pfet_01v8_lvt | Ioff (A/um) | 0 | 2.051e-10 | 8.761e-11 | 2.341 |
| nfet_03v3_nvt | gm/ID (1/V) | 0.20 | 3.604 | 3.664 | 0.984 |
| nfet_03v3_nvt | ID/W (uA/um) | 0.20 | 42.36 | 42.42 | 0.999 |
| nfet_03v3_nvt | gm/gds | 0.20 | 6.952 | 7.300 | 0.952 |
| nfet_03v3_nvt | fT (GHz) | 0.20 | 17.78 | 18.09 | 0.983 |
| nfet_03v3_nvt | Ioff (A/um) | -0.66 | 2.598e-11 | 2.721e-11 | 0.955 |

Every figure but one lies within 12 % of the table. The PMOS off current per
um falls as the device widens, so the table, taken at W = 2 um, overstates it
2.3 times at W = 4 um and case second-7 fails. It is kept as a listed miss
whose ratio must stay between 2.1 and 2.6. The per-um off current holds for
a PMOS drawn from whole fingers of the swept width, so `off_leak` refuses a
W that is not a whole number of 2 um fingers, and case second-8 compares it
with two 2 um fingers in parallel at the L that leaks most (0.35 um) within
20 %.

Case second-9 compares `ron_switch` with the on resistance of one 2 um
device of each type, with 1 mV across the channel, and requires 20 %. The
results at tt, from the same deck run on its own with the committed tables
on 2026-12-25 at 07:49 UTC, are given in the following table.

| Device | L (um) | Gate (V) | Vin (V) | Body (V) | ron_switch (Ohm) | ngspice (Ohm) | Ratio |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.35 | 1.2 | 0.6 | 0 | 48980 | 53370 | 0.918 |
| nfet_01v8_lvt | 0.35 | 1.2 | 0.1 | 0 | 1368 | 1344 | 1.018 |
| pfet_01v8_lvt | 0.35 | 0 | 0.6 | 1.2 | 24160 | 25350 | 0.953 |
| pfet_01v8_lvt | 0.35 | 0 | 1.1 | 1.2 | 4308 | 4301 | 1.002 |
| nfet_03v3_nvt | 0.5 | 1.2 | 0.3 | 0 | 1181 | 1158 | 1.020 |

The model reads low near threshold, because the 50 mV sweeps carry
drain-induced barrier lowering that the fit takes for channel charge. In weak
inversion at tt and VSB = 0, ID at 50 mV exceeds phit (1 - exp(-VDS/phit))
times the conductance at 1 mV by 9 % for the lvt NMOS and by 64 % for the
lvt PMOS, both at L = 0.35 um (a one-off ngspice run on 2026-12-25 at
07:52 UTC).

Cases second-10 to second-12 check the noise factor, gm/gds at a low drain
bias and the body-biased off current against devices of W = 4 um and
L = 0.5 um at tabulated biases. The noise factor is the drain current
density at 100 MHz of the lvt devices in saturation (VGS = 0.8 V,
VDS = 0.6 V) over 4kT gm, with gm from the drain current 10 mV either side
in VGS. gm/gds is taken at VDS = 0.25 V as in case second-5. The off current
is taken with the body at ground and the source raised to 0.33 V, where the
extraction deck lowers the body instead. Only NMOS devices are used for it,
because the per-um off current of the lvt PMOS depends on W (case second-7).
Each figure must match the table within 20 %, which catches a factor of 2
either way. At this bias the ioff rows, at VSB = 0, are 2.7 (native) and
7.9 (lvt NMOS) times the ioff_body rows, so a lookup that dropped the body
bias would fail the last case. The results at tt, from
the deck of these cases run on its own with the committed tables on
2026-12-25 at 08:42 UTC, are given in the following table.

| Device | Figure | VGS (V) | VDS (V) | VSB (V) | Tabulated | Measured | Ratio |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | noise factor | 0.80 | 0.6 | 0 | 1.741 | 1.714 | 1.016 |
| pfet_01v8_lvt | noise factor | 0.80 | 0.6 | 0 | 0.904 | 0.857 | 1.054 |
| nfet_01v8_lvt | gm/gds | 0.70 | 0.25 | 0 | 20.26 | 18.73 | 1.082 |
| pfet_01v8_lvt | gm/gds | 0.80 | 0.25 | 0 | 1.707 | 2.002 | 0.853 |
| nfet_03v3_nvt | gm/gds | 0.20 | 0.25 | 0 | 1.928 | 1.998 | 0.965 |
| nfet_01v8_lvt | Ioff (A/um) | 0 | 0.66 | 0.33 | 8.667e-14 | 8.312e-14 | 1.043 |
| nfet_03v3_nvt | Ioff (A/um) | -0.33 | 0.66 | 0.33 | 1.706e-08 | 1.755e-08 | 0.972 |

## 7. Special cases

- The library section `sf` gives a fast NMOS and a slow PMOS in these
  models, and `fs` the reverse, although the header of `sky130.lib.spice`
  says otherwise. `parameters_fet_sf.spice` lowers the lvt NMOS VTH0 by
  27 mV and raises the PMOS magnitude by 149 mV. The tables keep the section
  names.
- The PMOS VTH rises slightly faster than sqrt(2phiF + VSB), so the best
  2phiF lies above the search range. The 1.2 V bound is then kept for every
  PMOS length and for the native device at L = 0.5 um, and the VTH line still
  holds within 6 mV.
- The PMOS overlap capacitance is mostly bias dependent in the kit's model,
  and in the off state it is an order of magnitude below the NMOS value.
- The off currents leave out junction leakage, because the junction areas
  of those sweeps are zero. Values under about 1e-14 A/um are set by the floor of the model
  and of gmin (section 1).
- gm and gds are slopes of the terminal current. The model's internal gm is
  up to 6.9 % higher, by the source and drain series resistance.
- The off current is tabulated in 0.11 V steps of VGS. Against a 10 mV
  sweep of every swept device at tt (a one-off ngspice run outside the
  tests, on 2026-12-25 at 06:12 UTC), log interpolation between the steps
  reads at most 1.47 times high (native device at L = 0.8 um near
  VGS = -0.61 V) and never low, and a straight line reads up to 4.4 times
  high (the same device near -0.41 V). In the 0.33 V steps the tables had
  before, log interpolation read up to 5.9 times high.
- The body-biased off current falls with VSB everywhere above the floor. At
  the floor, under 6.1 fA/um, it rises slightly, because the drain-to-body
  bias grows with VSB. The largest rise in the tables is 1.46 times, from
  VSB = 0 to 0.33 V at VGS = -1.32 V and VDS = 50 mV, so above
  VSB = 0.66 V `off_leak` can read slightly low at the floor.
- The log interpolation in VSB was compared with single ngspice operating
  points of W = 2 um at VDS = 1.32 V and eight VSB from 0.05 to 0.6 V, for
  the lvt NMOS at L = 0.35 and 0.5 um and the lvt PMOS at L = 0.35 um, all
  at VGS = 0, and the native device at L = 0.5 um and VGS = -0.33 and
  -0.66 V (a one-off run on 2026-12-25 at 08:43 UTC). It reads at most
  8.4 % high (lvt NMOS at L = 0.35 um and VSB = 0.5 V) and never low.
- Cases weak-1 to weak-3 of `tclsh tests/all.tcl tables` compare the native
  device at L = 0.5 um with single ngspice operating points. ID/W at
  VGS = -0.32 V must agree within 5 %, Ioff at VGS = -0.5 V and VDS = 1.32 V
  within 10 %, and the tabulated Ioff at VGS = -0.77 V and VDS = 50 mV
  within 10 %. A straight line between the points reads the first two 16 %
  and 2.2 times high.

## 8. Run

The tables were made with `tclsh bin/gopsat extract`, the command of
`make tables`, on this machine on 2026-12-25 at 08:20 UTC, with ngspice 45 on
one thread per run. The same command was run again at 08:41 UTC and wrote
the same five files, byte for byte by `cmp`. The wall times of that second
run are given in the following table. Other test runs shared the machine's
cores during it, so the times are longer than on an idle machine. The
conduction fits added about 2 s to each corner, between the runs of 06:11
and 07:38 UTC.

| Part | Wall (s) | ngspice (s) |
|---|---|---|
| MIM at hh and ll, Magic bottom plate | 11.8 | 11.0 |
| tt | 12.4 | 7.1 |
| ss | 11.7 | 5.7 |
| ff | 8.2 | 4.8 |
| sf | 7.9 | 4.2 |
| fs | 7.9 | 4.6 |
| total | 60.0 | |

`make bench-extract` times the shared runs and tt alone, and writes its table
to `build/bench-extract`.
