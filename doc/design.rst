BLH design notes
================

This note describes the hand-sized baseline holder in ``cells/blh.spice``, the
runs that check its operating point, and what the sizing engine predicts for
it beside the point that the engine chooses itself. The engine does not yet
write the netlist. Until it does, you edit the netlist by hand and rerun the
commands given here.

The block
---------

The BLH senses the shaper output SENSE, compares it with REF and returns a
feedback current FB into the shaper input. Every level in the chain is
referenced to VSS, as in "Stability of the Baseline Holder in Readout Circuits
for Radiation Detectors", Section II.A and Fig. 9(b).

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Stage
     - Function
   * - ``erramp``
     - error amplifier
     - pMOS pair with an nMOS mirror load. SENSE drives the output side,
       so a rise of SENSE lowers V_AMP. The ratio of amp_balance_v to
       offset_mv gives a gain of about 100 at ss_cold and 110 at ff_hot.
   * - ``nlstage``
     - non-linear stage
     - nMOS follower with a 50 nA sink into C1, so V_NL follows V_AMP upward
       at once and falls at K = I_NL/C1.
   * - ``lpstage``
     - low-pass stage
     - pMOS follower M1 in its own N-well, source M2 at I_LP, limiter M0 in
       M1's drain at node E, source shift V_S, and C2.
   * - ``outstage``
     - output transconductor
     - nMOS gated by V_LP against a matched 108 nA pMOS source.
   * - ``startup``
     - start-up
     - power-on timer, pre-charge switch and boost sources.
   * - ``bias``
     - bias
     - IBIAS diode and the mirrors for every stage.

The loop is negative feedback. A rise of SENSE lowers V_AMP, V_NL and V_LP,
so the output nMOS carries less and FB sources more current into the shaper
input, which lowers SENSE.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDD
     - supply
     - 3.3 V (3.0 to 3.6 V)
     - supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - SENSE
     - input
     - near REF
     - shaper output
   * - REF
     - input
     - 1.0 V
     - baseline reference
   * - FB
     - output
     - held at 1.2 V by the shaper input
     - feedback current
   * - IBIAS
     - input
     - 100 nA into the pin
     - bias reference

The inner nets V_NL, V_LP and E are nets of the top subcircuit, so benches
probe them as ``xdut.v_nl``, ``xdut.v_lp`` and ``xdut.e``.

Devices
-------

Every device is a kit device (sg13_hv_nmos, sg13_hv_pmos or cap_cmim), and
no subcircuit instance carries m=. Currents are from the op bench at tt,
read from the kit's PSP model at the first operating point.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um), ng
     - Current
     - Reason
   * - XMT
     - pMOS
     - 4 / 4, 2
     - 216 nA
     - tail, two bias units
   * - XMP1, XMP2
     - pMOS
     - 12 / 1, 4
     - 108 nA
     - input pair, 12 um2 for the offset budget. L = 1 um holds the gain
       near 100 and the amplifier pole high
   * - XMN1, XMN2
     - nMOS
     - 32 / 1, 8
     - 108 nA
     - mirror load, 32 um2, since its mismatch counts fully in weak
       inversion
   * - XMX
     - nMOS
     - 40 / 1, 8
     - 216 nA
     - diode under the load that lifts the balanced output to about 1.1 V,
       near V_AMP
   * - XMF
     - nMOS
     - 1 / 4, 1
     - 49.5 nA
     - NL follower. Its gate-source voltage centres V_AMP on the balanced
       output over the corners
   * - XMI
     - nMOS
     - 2 / 4, 2
     - 49.5 nA
     - I_NL sink, half of the IBIAS diode
   * - XC1
     - cap_cmim
     - 16.3 x 16.3
     - 0.40 pF
     - C1, so K = 0.123 V/us at tt
   * - XM1
     - pMOS
     - 0.3 / 0.4, 1
     - 17.1 pA
     - LP follower, minimum width for a small C_E, bulk on its source
   * - XM2A, XM2B
     - pMOS
     - 0.6 / 10, 2, in series
     - 17.1 pA
     - I_LP source, 12 um2 for the limiter's mismatch budget
   * - XM2CA to XM2DB
     - pMOS
     - two stacks like M2
     - 34.2 pA
     - double copy of M2 into the M0 replica
   * - XM0A to XM0C
     - nMOS
     - 0.6 / 10, 2, three in series
     - 34.2 pA limit
     - current limiter. Two fingers share one drain, so node E sees one
       narrow drain. 18 um2 for the mismatch budget
   * - XMRA to XMRC
     - nMOS
     - as M0, diode-connected
     - 34.2 pA
     - M0 replica, source on V_S like M0
   * - XMS
     - nMOS
     - 24 / 1, 8
     - 1.40 nA
     - source-shift diode. It runs at a current density about 7,000 times
       lower than the output device, so V_S is V_LP0 less a sub-threshold
       step of about 0.3 V that tracks the corners
   * - XC2A to XC2D
     - cap_cmim
     - 35.5 x 35.5, four units
     - 7.58 pF
     - C2, top plate on VSS
   * - XMO
     - nMOS
     - 1 / 4, 1
     - 108 nA
     - output device, g0 = 1.56 uS at tt
   * - XMOP
     - pMOS
     - 2 / 4, 1
     - 108 nA
     - matched output source
   * - XMB0
     - nMOS
     - 4 / 4, 4
     - 100 nA
     - IBIAS diode
   * - XMB1, XMP0
     - nMOS, pMOS
     - 4 / 4, 4 and 2 / 4, 1
     - 107 nA
     - pMOS bias master for the tail, the output source and the replica
   * - XMB2, XMPL
     - nMOS, pMOS
     - 0.3 / 10, 1 and 6 / 1, 2
     - 2.4 nA
     - bias of M2, which divides it by about 140
   * - XMB3, XMPS, XMPS2
     - nMOS, pMOS, pMOS
     - 0.3 / 10, 2 / 4 and 1 / 4
     - 2.4 nA, 1.34 nA
     - feed of the source-shift diode
   * - XMRS, XMR
     - pMOS, nMOS
     - 2 / 4 and 1 / 4
     - 108 nA
     - replica of the output device for the pre-charge
   * - XSW, XSWR
     - nMOS
     - 0.3 / 1
     - off
     - pre-charge switches on V_LP and on the M0 replica's gate N_R
   * - XMTI, XCT
     - pMOS, cap_cmim
     - 3 / 1 and 13 x 13
     - about 1 nA into 0.25 pF
     - power-on timer
   * - XINP, XINN
     - pMOS, nMOS
     - 0.6 / 10 and 0.3 / 10
     - off
     - timer inverter, long devices to hold its crossing current low
   * - XSBL, XBL
     - pMOS
     - 0.3 / 10 and 0.6 / 2, 2
     - about 220 pA when on
     - I_LP boost
   * - XSBR, XBRA to XBRD
     - pMOS
     - 0.6 / 10 and four of 0.6 / 2, 2
     - about 880 pA when on
     - boost of M0's limit

Operating point
---------------

The op bench, ``benches/op.sp``, closes the loop through the behavioural
shaper and prints the supply current, the offset, the levels and the drain
headroom of each current source above 0.2 V. A second operating point holds
V_LP and E at the operating V_LP, so that M1 carries nothing, and reads M0's
saturated current against I_LP.

These values come from ``signoff run signoff/blh.toml`` at
schematic level. The corner cold_bcs is the ss_cold transistors and supply
with the bcs passives, and gives the same DC levels as ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - idd_ua (uA)
     - 0.695
     - 0.690
     - 0.702
     - at most 2
   * - offset_mv (mV)
     - -0.12
     - 3.30
     - -3.17
     - systematic part under 5
   * - v_amp (V)
     - 1.120
     - 1.046
     - 1.176
     -
   * - v_bal (V)
     - 1.107
     - 1.381
     - 0.828
     -
   * - amp_balance_v (V)
     - 0.013
     - -0.335
     - 0.348
     - within 0.5
   * - v_nl (V)
     - 0.406
     - 0.267
     - 0.531
     -
   * - v_lp (V)
     - 0.647
     - 0.748
     - 0.545
     -
   * - v_e (V)
     - 0.352
     - 0.502
     - 0.201
     -
   * - lp_shift_v (V)
     - 0.295
     - 0.246
     - 0.344
     - 0.2 to 0.4
   * - least headroom (V)
     - 0.095 (M1)
     - 0.046 (M1)
     - 0.144 (M1)
     - at least 0
   * - i_lp_pa (pA)
     - 17.1
     - 16.8
     - 21.3
     -
   * - limit_ratio
     - 2.00
     - 2.00
     - 2.20
     - at least 1.5

The 0.2 V allowance in the headroom figures was compared with the PSP
model's own saturation voltage (vdss) at the first operating point of each
corner. The largest vdss of any current source or output device was 0.138 V
at tt, 0.118 V at ss_cold and 0.157 V at ff_hot, each in the output nMOS.
These values come from copies of the tt, ss_cold and ff_hot op decks that
``signoff run signoff/blh.toml`` wrote, run with ngspice after a line that
prints each device's vdss. The copies are not committed, because the device
names that they probe change once the block is extracted.

At ff_hot, 4.0 pA of the 21.3 pA into V_LP is drain leakage of M2 and the
boost source, not channel current. The M2 copies leak in the same way into
N_R, so the limit ratio rises to 2.2 rather than falling. The plan's budget for
LP-node leakage (10 % of I_LP) is not yet a row, and this figure stands on the
pending list.

Start-up
--------

At power-on C2, C1 and the timer capacitor start empty. The timer node V_TMR
charges at about 1 nA into 0.25 pF. While it is below the inverter's threshold,
PC closes XSW and XSWR, so V_LP follows the output replica V_REP and N_R gets
a head start. While V_TMR is more than a threshold below VDD, XSBL and XSBR
feed the boost sources, which raise I_LP about fourteenfold and M0's limit
about twenty-sevenfold. The replica's error then clears at the boosted rate.
The boost fades as V_TMR reaches VDD, and in normal operation every start-up
path is off.

The startup bench, ``benches/startup.sp``, ramps VDD, REF and IBIAS from zero
in 10 us with uic, and ``benches/settle.py`` reports the last time at which
SENSE lies more than 2 mV from its operating point. From
``signoff run signoff/blh.toml`` at schematic level:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ms
     - idd_peak_ua
   * - tt
     - 0.32
     - 1.98
   * - ss_cold
     - 0.49
     - 1.44
   * - ff_hot
     - 0.22
     - 2.99
   * - cold_bcs
     - 0.40
     - 1.44

The project row startup holds settle_ms to 1 ms at every corner. A first
version without the boost kept SENSE about 20 mV high at the end of a 3 ms
run at tt, since the replica's 2 mV error then cleared at I_LP/C2 alone.

Mismatch
--------

The offset and limiter rows run 40 mismatch samples at tt, ss_cold and
ff_hot with the kit's mismatch models.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - offset, mean minus 3 sigma (mV)
     - -7.9
     - -4.8
     - -10.7
     - -20
   * - offset, mean plus 3 sigma (mV)
     - 8.6
     - 12.3
     - 5.2
     - 20
   * - least limit_ratio of 40 samples
     - 1.73
     - 1.65
     - 1.95
     - 1.5
   * - sigma of ln(limit_ratio)
     - 0.088
     - 0.115
     - 0.066
     - 0.173

The hand Pelgrom sum agrees with the offset's sigma. The kit gives a
threshold sigma of 4.5 mV um for hv pMOS and 7 mV um for hv nMOS per device.
The pair gives 4.5 x 1.41 / 3.46 = 1.84 mV, and the load gives
7 x 1.41 / 5.66 = 1.75 mV, referred to the input by gm_n/gm_p = 3.29/2.83,
so 2.03 mV. The sum is 2.74 mV, and the 40 samples at tt give 2.74 mV.

For the limiter, M0 against its replica gives 7 x 1.41 / 4.24 = 2.33 mV, and
M2 against its double copy gives 4.5 x (1/12 + 1/24)^0.5 = 1.59 mV, so
2.82 mV in all. With n V_T of about 26 mV at -40 C this is 0.108 in
ln(limit_ratio), against 0.115 from the samples at ss_cold. A version with two devices in
M0's stack gave 0.146 at ss_cold, 4.7 sigma, so the stack has three. The
limit stays above I_LP while ln(limit_ratio) stays above 0, which is 6.0
sigma at ss_cold.

Review runs
-----------

.. list-table::
   :header-rows: 1

   * - Finding
     - Run
     - Result
   * - 1, the chain's levels
     - op bench at every corner
     - V_AMP within 0.35 V of the balanced output, every current source
       in saturation
   * - 4, M0's limit
     - op bench limiter probe, and 40 samples at three corners
     - 2.00, 2.00 and 2.20 at tt, ss_cold and ff_hot, least sample 1.65
   * - 5, the source shift
     - op bench at every corner
     - V_LP0 minus V_E0 of 0.246 to 0.344 V
   * - 6, the shaper
     - tests/test_shaper.py
     - 3.162 MOhm, 19.96 mV for 4.7 fC, and a positive SENSE
   * - second review, case 1
     - startup bench at every corner
     - settled in 0.49 ms at worst
   * - second review, case 2
     - limiter rows over 40 samples at three corners
     - at least 6 sigma from a limit below I_LP

LP stage layout
---------------

``layout/lpstage.py`` draws the LP stage with the kit's SG13_dev PCells, and
``layout/draw.py`` holds the guard ring, via stack, strap and pin helpers that
the whole block will reuse. ``make gds`` writes ``build/gds/lpstage.gds``.

The four C2 units sit in a 2 by 2 array at the top of the cell, on one
Metal5 bottom plate (V_LP) under one TopMetal1 sheet (VSS). A Metal4 plate on
VSS lies under the array. The kit allows no Metal4 wider than 30 um without
slits (Slt.c.M4) and no slit under a MIM (Slt.e1_M4), so the shield has
sixteen 3 by 10 um openings under the MIMs, where the bottom plate sees only
the substrate. Keep every other net out of the area under the array.

The M2 group sits below the array in one N-well with a VDD ring. M1 sits in
its own N-well whose ring is tied to its source by metal, right above M0's
drain, so node E is one short Metal2 wire. M0, its replica and the
source-shift diode sit in a VSS ptap ring at the bottom, with M0 and its
replica side by side in the same orientation. Every port of ``lpstage`` and
the inner net E are labelled on metal in the top cell.

From ``signoff run signoff/blh.toml``:

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - drc
     - no violation (density and antenna rules not run)
   * - lvs
     - match
   * - pex
     - passes
   * - lpstage.area_um2
     - 7996
   * - wiring on E
     - 0.91 fF, against a budget of 2 fF
   * - wiring on V_LP
     - 389 fF, nearly all to VSS, so C2 is about 7.97 pF in all

Sizing engine
-------------

Kaolin evaluates Sections III and IV of "Stability of the Baseline Holder in
Readout Circuits for Radiation Detectors" for one design point at every corner
of ``specs/blh_sg13g2.yaml``. A point is I_NL, C1, I_LP, C2, A_AMP, g0 and the
source shift V_LP0 - V_E0. The slope factor n of each corner comes from the
probe in ``data/slope``, which you rerun with
``.venv/bin/python data/slope/slope.py``. The optimiser chooses the point of
least area, then least supply current, that meets every constraint below.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Figure
     - Bound
   * - k_slew
     - K = I_NL/C1
     - at most 0.15 V/us and n V_T/tau_SH at the coldest corner
   * - lag, phase_margin
     - phase lag of the shaper, NL and amplifier poles at omega_u
     - lag at most 25 deg, margin at least the phase_margin limit
   * - amp_pole
     - amplifier pole over omega_u
     - at least 10
   * - vfp19
     - (19) with the C_E budget of 2.4 fF
     - at most half of the vfp_single limit
   * - vfp_single, vfp_large
     - lambda times (14), with (18) where the limiter engages before t_dis
       and (11) otherwise, lambda being 2
     - the vfp_single and vfp_large limits
   * - limiter_large
     - t_max of (17) for the 1 V pulse
     - below its t_dis, so that the limiter engages
   * - recovery
     - time from the peak until the undershoot has returned within 0.5 mV
     - the recovery limit
   * - leak_gain_loop, leak_gain
     - 1/(A_AMP g0) through both followers
     - 75 % of the leak_gain_loop limit, and the leak_gain limit
   * - f21
     - F of (21)
     - at least 10
   * - supply_current, area
     - fixed parts of the block plus the sized currents and the MIM area
     - 75 % of the supply_current limit, the area budget of 12,000 um2
   * - leakage_ratio
     - I_LP over the 0.1 pA LP-node leakage of the specification
     - at least 10, at the hottest corner

The model also shows, without using them as constraints, the undershoot with
no limiter and both sides of (22) in its corrected form, with n V_T in the
denominator. The limits of each row are read from ``signoff/blh.limits.toml``
and the margins from the specification.

The table below gives the engine's point for the default specification beside
the hand-sized circuit. The engine's point comes from
``.venv/bin/python -m kaolin design specs/blh_sg13g2.yaml``. The hand-sized
circuit is ``specs/hand_point.yaml``, which holds the op bench figures at tt
and the extracted C_E of the LP stage, and its figures come from
``.venv/bin/python -m kaolin predict specs/hand_point.yaml``.

.. list-table::
   :header-rows: 1

   * - Variable
     - Engine
     - Hand-sized
   * - I_NL
     - 10 nA
     - 49.5 nA
   * - C1
     - 0.117 pF
     - 0.40 pF
   * - I_LP
     - 17.1 pA
     - 17.1 pA
   * - C2
     - 1.77 pF
     - 7.97 pF
   * - A_AMP
     - 68.8
     - 100
   * - g0 at tt
     - 1.84 uS
     - 1.56 uS
   * - V_LP0 - V_E0
     - 0.25 V
     - 0.295 V
   * - C_E
     - 2.4 fF, the budget
     - 1.24 fF

Each figure below is the one of least margin over the four corners, with the
corner in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Engine
     - Hand-sized
     - Bound
   * - k_v_per_us (V/us)
     - 0.095 (ff_hot)
     - 0.138 (ff_hot)
     - 0.15
   * - pm_deg (deg)
     - 78.6 (cold_bcs)
     - 86.4 (cold_bcs)
     - 60
   * - amp_pole_ratio
     - 10.0 (cold_bcs)
     - 25.0 (cold_bcs)
     - 10
   * - vfp19_mv (mV)
     - 2.50 (cold_bcs)
     - 0.29 (cold_bcs)
     - 2.5
   * - vfp_mv (mV)
     - 3.99 (cold_bcs)
     - 0.57 (cold_bcs)
     - 5
   * - vfp_large_mv (mV)
     - 5.00 (cold_bcs)
     - 0.57 (cold_bcs)
     - 5
   * - recovery_us (us)
     - 50.0 (cold_bcs)
     - 6.5 (cold_bcs)
     - 50
   * - leak_gain_uv_per_na (uV/nA)
     - 15.0 (ff_hot)
     - 12.2 (ff_hot)
     - 15
   * - f21
     - 19.5 (ss_cold)
     - 102 (ss_cold)
     - 10
   * - idd_ua (uA)
     - 0.62
     - 0.63
     - 1.5
   * - area_um2 (um2)
     - 4,886
     - 11,370
     - 12,000
   * - leakage_ratio
     - 170 (ff_hot)
     - 171 (ff_hot)
     - 10

The hand-sized circuit meets every constraint, and the engine reaches the
same constraints with less than half of the area, mostly by a C2 of 1.77 pF
in place of 7.97 pF. Its point sits on several bounds at once. The small C2
makes (19) bind at cold_bcs, where C2 is 10 % low, and the slow recovery from
the larger undershoot binds the recovery row. The engine's margins are the
ones that the specification names, the factor lambda = 2 on (14), half of the
vfp_single limit for (19), and 75 % of the leak_gain_loop and supply_current
limits. No further margin is kept, so a point on a bound is only as good as
the model at that bound.

The model's supply current and area are estimates. At tt the model gives
0.63 uA for the hand-sized circuit, and the op bench measures 0.695 uA, so the
model is 9 % low. The model takes the output current from g0 as g0 n V_T,
which gives 86 nA, where the op bench shows 108 nA in each of the two output
branches. That accounts for 44 nA of the 64 nA gap.
The area is 3,000 um2 for the fixed parts plus the MIM area of C1 and C2 with
50 % for packing. The drawn LP stage alone takes 7,996 um2, so the area
estimate stays untested until the whole block is drawn.

The two optimisers
------------------

scipy runs SLSQP from eight seeded starts in the logarithm of each variable,
each start first stepped towards feasibility. optuna runs its TPE sampler with
the specification's seed and 2000 trials, with the worst margin of each
constraint set on its trial. ``make bench`` runs both on the default
specification in one run. One run gave these figures.

.. list-table::
   :header-rows: 1

   * - Optimiser
     - Wall time (s)
     - Evaluations
     - Objective
   * - scipy
     - 4.3
     - 3543
     - 4948.2
   * - optuna
     - 45.8
     - 2001
     - 5661.0

The objective is the area in um2 plus 100 per uA of supply current. optuna
ends 14.4 % above scipy, where the issue asks for 5 %. Both points meet every
constraint. Three further runs of the optuna search, each with one setting
changed, came no closer than 7.6 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Objective
     - Above scipy
   * - 4000 trials
     - 5325.8
     - 7.6 %
   * - univariate TPE
     - 5364.5
     - 8.4 %
   * - 100 expected-improvement candidates
     - 5806.4
     - 17.3 %
   * - 100 start-up trials
     - 7638.3
     - 54.4 %

TPE samples the space and does not follow a constraint's edge, while the
least-area point lies where several constraints meet. The test that asks for
5 % stays in ``tests/test_optimise.py`` as a listed miss, and the row
kaolin:engine:optuna stands on the pending list. Use scipy, the default, for
design work.

Notes on the paper's equations
------------------------------

``.venv/bin/python -m kaolin paper`` recomputes Table I, and
``tests/test_equations.py`` checks each figure. The engine follows the paper
with these differences, each of which the tests show.

- The printed (10) is the exact solution of the Riccati equation of (8) and
  (9) with the opposite sign of the quadratic term. It agrees with a direct
  solution within 0.3 % up to 1 us at the Table I values, but it diverges near
  2.3 us and is 47 % high at 2 us. The design model therefore takes the
  discharge current from (11), and (10) serves only for the Table I figure.
- (16) at the Table I values gives t_dis = 1.168 us, not the 1 us of the
  text. The paper's I_Cmax/I_LP of 130 is for t_dis = 1 us, and so is the
  engine's icmax_ratio.
- (18) gives I_Cmax1 = 10.5 nA at the Table I values, where the text states
  5 nA. The engine prints both.
- The conditions of (20) are evaluated without their last line, the shift of
  the rate, which needs V_DD, R_t and K_a that the paper does not give.
- (22) as printed lacks n in its denominator. The engine takes the corrected
  form with n V_T, derived from (14) and (21) in the tests.

The paper gives the shape factor lambda of Section IV.A as 1.6 from SPICE. The
engine's own loop model of Fig. 2 gives 0.92 for a 20 mV pulse at the Table I
values, because its discharge current peaks at 387 I_LP rather than at the
641 I_LP that (11) gives at the t_dis of (16). The test that asks for lambda
between 1 and 3 stays in ``tests/test_equations.py`` as a listed miss, and
the engine sizes with lambda = 2 from the specification. The pulse bench, when
it is built, will measure the real factor.

What was not run
----------------

The rows above are met at schematic level only. The engine's design point
is a prediction, and no netlist has been sized from it or simulated. The whole BLH has no layout
yet, so no row is met after extraction. Only the LP stage is laid out, and it
is checked by DRC, LVS and extraction alone. The extracted LP stage has not
been simulated. The leak, loop, pulse, pair, noise
and rate benches are not built, so the leakage gain, phase margin and
undershoot rows are not measured. The crossing study has not been run
beyond the cold_bcs corner. Each of these stands in ``signoff/pending``.
