BLH design notes
================

This note describes the baseline holder that Kaolin generates into
``cells/blh.spice`` from ``specs/blh_sg13g2.yaml``, how its devices are sized,
and the runs that check it. It also sets the block beside the hand-sized
circuit that came before it. To change the block, you change the
specification, the device tables or the template, run ``make views`` and
commit ``cells/blh.sizes.json`` and ``cells/blh.spice``.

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
       offset_mv gives a gain of about 77 at ss_cold and 95 at ff_hot.
   * - ``nlstage``
     - non-linear stage
     - nMOS follower with a 9.5 nA sink into C1, so V_NL follows V_AMP upward
       at once and falls at K = I_NL/C1.
   * - ``lpstage``
     - low-pass stage
     - pMOS follower M1 in its own N-well, source M2 at I_LP, limiter M0 in
       M1's drain at node E, source shift V_S, and C2.
   * - ``outstage``
     - output transconductor
     - nMOS gated by V_LP against a matched 156 nA pMOS source.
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

Kaolin sizes every device from the characterisation tables in
``data/devices`` at tt, following the rules below, and writes the sizes to
``cells/blh.sizes.json``. Every device is a kit device (sg13_hv_nmos,
sg13_hv_pmos or cap_cmim), and no subcircuit instance carries m=. The sizes are
those of the default specification. The currents come from the op bench at tt
in the run of ``.ci/run`` on a clean clone at commit 7eaa686, read from the
kit's PSP model at the first operating point.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um), ng
     - Current
     - Sizing rule
   * - XMT
     - pMOS
     - 3.79 / 4, 1
     - 199 nA
     - tail, mirrored from the pMOS bias master at L = 4 um
   * - XMP1, XMP2
     - pMOS
     - 5.48 / 4, 2
     - 100 nA
     - input pair. Of the lengths 1, 2 and 4 um for the pair and the load,
       4 and 1 um give the gain nearest A_AMP (83 at tt for 68.8). The pair
       and load areas are the least whose Pelgrom sum meets the 3 mV offset
       sigma of the specification
   * - XMN1, XMN2
     - nMOS
     - 37 / 1, 10
     - 100 nA
     - mirror load, 37 um2 from the same Pelgrom sum, since its mismatch
       counts fully in weak inversion
   * - XMX
     - nMOS
     - 28.88 / 1, 8
     - 199 nA
     - diode under the load, as wide as centres V_AMP minus the balanced
       output over the corners
   * - XMF
     - nMOS
     - 1 / 4, 1
     - 9.5 nA
     - NL follower, drawn size kept
   * - XMI
     - nMOS
     - 0.38 / 4, 1
     - 9.5 nA
     - I_NL sink, mirrored from the IBIAS diode
   * - XC1
     - cap_cmim
     - 8.8 x 8.8
     - 0.118 pF
     - C1 as one square unit
   * - XM1
     - pMOS
     - 0.3 / 0.4, 1
     - 19.1 pA
     - LP follower, least width and length for a small C_E, bulk on its
       source
   * - XM2A, XM2B
     - pMOS
     - 0.6 / 10, 2, in series
     - 19.1 pA
     - I_LP source. The least width already keeps the limit above I_LP at
       5 sigma at the coldest corner
   * - XM2CA to XM2DB
     - pMOS
     - two stacks like M2
     - 38.2 pA
     - double copy of M2 into the M0 replica
   * - XM0A to XM0C
     - nMOS
     - 0.6 / 10, 2, three in series
     - 38 pA limit
     - current limiter, least width as for M2
   * - XMRA to XMRC
     - nMOS
     - as M0, diode-connected
     - 38.2 pA
     - M0 replica, source on V_S like M0
   * - XMS
     - nMOS
     - 3.36 / 1, 1
     - 1.40 nA
     - source-shift diode, as wide as sets V_LP0 minus V_E0 to the point's
       0.28 V at tt. It also carries the 57 pA that M0 and the replica return
       into V_S
   * - XC2A, XC2B
     - cap_cmim
     - 25.6 x 25.6, two units
     - 1.97 pF
     - C2 as the fewest equal units of at most 36 um on a side
   * - XMO
     - nMOS
     - 0.67 / 4, 1
     - 156 nA
     - output device, whose gm is the point's g0 at a V_LP of 0.7 V
   * - XMOP
     - pMOS
     - 2.94 / 4, 1
     - 156 nA
     - matched output source, mirrored from the pMOS bias master
   * - XMB0, XMB1, XMP0
     - nMOS, nMOS, pMOS
     - 4 / 4, 4 and 4 / 4, 4 and 2 / 4, 1
     - 100 nA, 107 nA
     - IBIAS diode and pMOS bias master, drawn sizes kept
   * - XMB2, XMPL
     - nMOS, pMOS
     - 0.3 / 10, 1 and 5.32 / 1, 2
     - 2.4 nA
     - bias of M2. The diode is as wide as makes M2 carry I_LP
   * - XMB3, XMPS, XMPS2
     - nMOS, pMOS, pMOS
     - 0.3 / 10, 2 / 4 and 1 / 4
     - 2.4 nA, 1.34 nA
     - feed of the source-shift diode, drawn sizes kept
   * - XMRS, XMR
     - pMOS, nMOS
     - 2.94 / 4 and 0.67 / 4
     - 156 nA
     - replica of the output pair for the pre-charge, its pMOS sized for the
       same current at the replica's own drain voltage
   * - XMTI, XCT
     - pMOS, cap_cmim
     - 2.66 / 1 and 13 x 13
     - about 1.2 nA into 0.25 pF
     - power-on timer, half of XMPL so that it carries half of its current
   * - XSW, XSWR, XINP, XINN, XSBL, XBL, XSBR, XBRA to XBRD
     - as in ``cells/blh.spice``
     - drawn sizes kept
     - off in normal operation
     - pre-charge switches, timer inverter and boost sources

Kaolin sizes in three passes, each at the node voltages that the last one
predicts, so that every device is read at its own drain and bulk voltage. It
then predicts every level, current and mismatch sigma of the sized block at
each corner from the same tables, and refuses the point when a level leaves its
bound at any corner. The bounds are those of the op bench and of the project
rows in ``signoff/blh.toml``. The amplifier's output must keep 0.2 V of
headroom to the pair and to the load and stay within 0.5 V of the balanced
output, V_LP0 minus V_E0 must lie between 0.2 and 0.4 V, and every current
source must keep 0.2 V of drain headroom. A point whose shift is 0.22 V at tt
is refused with ``lp_shift_v at ss_cold: 0.188 V is 0.012 V below its least of
0.2 V``. The default specification first allowed a shift from 0.25 V, and a
shift of 0.25 V at tt leaves a predicted 0.019 V of headroom on M1 at ss_cold,
so the range now starts at 0.28 V.

``doc/report.rst`` sets each predicted figure beside its measurement at every
corner. In the run named above the supply current and I_LP lie within 1 % of
the predictions, the levels and headroom within 11 mV, and the offset sigma and
the limiter's spread are 7 to 14 % above them. ``tests/test_devices.py``
compares the predictions at tt with the op bench figures of the same netlist,
kept in ``tests/cases/devices/measured.txt``.

Device tables
-------------

``data/devices/characterise.py`` runs ngspice sweeps of sg13_hv_nmos and
sg13_hv_pmos at every corner of the specification and writes one CSV file for
each device and corner, together with ``cmim.csv`` and ``mismatch.csv``.
``make tables`` reruns it in about 30 s with four ngspice runs at a time.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - finger width
     - 0.3, 1 and 4 um
   * - length
     - the least (0.45 um nMOS, 0.4 um pMOS), 1, 2, 4 and 10 um, and series
       stacks of two and three 10 um devices
   * - V_SB
     - 0 to 2.4 V in steps of 0.4 V
   * - V_DS
     - 0.1, 0.3, 1.0 and 3.6 V
   * - V_GS
     - 0 to 2 V, swept at 10 mV and kept at 50 mV

Each point holds I_D/W, gm/I_D, gds/I_D, n and the gate and drain capacitance
per width. The reader interpolates V_GS by monotone cubics in ln(I_D) and the
other axes linearly, and it refuses any request outside the grid. Midway
between grid points of V_SB and width the current is 11 % off a direct
operating point, about half from each axis, which stays a listed miss in
``tests/test_tables.py``. At ff_hot the tables hold the drain leakage of a
device as well as its channel current, so the predicted I_LP at ff_hot
includes the leakage of M2.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - nMOS
     - pMOS
   * - A_VT (mV um)
     - 6.84
     - 4.43
   * - A_beta (% um)
     - 0.66
     - 0.58
   * - fitted exponent of the area
     - -0.499
     - -0.500

The coefficients come from 200 mismatch samples at each of two areas, 1 x 1 and
5 x 5 um, at tt. cap_cmim gives 1.500, 1.650 and 1.350 fF/um2 at the typical,
wcs and bcs corners, and 40 aF/um of perimeter at each.

Operating point
---------------

The op bench, ``benches/op.sp``, closes the loop through the behavioural
shaper and prints the supply current, the offset, the levels and the drain
headroom of each current source above 0.2 V. A second operating point holds
V_LP and E at the operating V_LP, so that M1 carries nothing, and reads M0's
saturated current against I_LP.

These values come from ``signoff run signoff/blh.toml`` at schematic level,
in the run of ``.ci/run`` named above. The corner cold_bcs is the ss_cold
transistors and supply with the bcs passives, and gives the same DC levels as
ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - idd_ua (uA)
     - 0.735
     - 0.726
     - 0.745
     - at most 2
   * - offset_mv (mV)
     - -0.11
     - 4.37
     - -3.63
     - systematic part under 5
   * - v_amp (V)
     - 1.118
     - 1.046
     - 1.176
     -
   * - v_bal (V)
     - 1.109
     - 1.381
     - 0.832
     -
   * - amp_balance_v (V)
     - 0.009
     - -0.335
     - 0.344
     - within 0.5
   * - v_nl (V)
     - 0.461
     - 0.317
     - 0.594
     -
   * - v_lp (V)
     - 0.707
     - 0.801
     - 0.612
     -
   * - v_e (V)
     - 0.421
     - 0.554
     - 0.286
     -
   * - lp_shift_v (V)
     - 0.286
     - 0.247
     - 0.326
     - 0.2 to 0.4
   * - least headroom (V)
     - 0.086 (M1)
     - 0.047 (M1)
     - 0.126 (M1)
     - at least 0
   * - i_lp_pa (pA)
     - 19.1
     - 18.8
     - 22.8
     -
   * - limit_ratio
     - 2.00
     - 1.99
     - 2.12
     - at least 1.5

The 0.2 V allowance in the headroom figures was compared with the PSP
model's own saturation voltage (vdss) at the first operating point of each
corner. The largest vdss of any current source or output device was 0.163 V
at tt, 0.142 V at ss_cold and 0.183 V at ff_hot, each in the output nMOS.
These values come from copies of the tt, ss_cold and ff_hot op decks of the run
named above, run with ngspice after a ``show all`` line. The copies are not
committed, because the device names that they probe change once the block is
extracted.

At ff_hot the op bench measures 22.8 pA into V_LP, against 19.1 pA at tt. Part
of the rise is drain leakage of M2 and the boost source, which the tables hold,
so Kaolin predicts 22.8 pA there too. The M2 copies leak in the same way into
N_R, so the limit ratio rises to 2.12 rather than falling. The plan's budget
for LP-node leakage (10 % of I_LP) is not yet a row, and this figure stands on
the pending list.

Start-up
--------

At power-on C2, C1 and the timer capacitor start empty. The timer node V_TMR
charges at about 1.2 nA into 0.25 pF. While it is below the inverter's
threshold, PC closes XSW and XSWR, so V_LP follows the output replica V_REP and
N_R gets a head start. While V_TMR is more than a threshold below VDD, XSBL and
XSBR feed the boost sources, which raise I_LP and M0's limit. The replica's
error then clears at the boosted rate. The boost fades as V_TMR reaches VDD,
and in normal operation every start-up path is off.

The startup bench, ``benches/startup.sp``, ramps VDD, REF and IBIAS from zero
in 10 us with uic, and ``benches/settle.py`` reports the last time at which
SENSE lies more than 2 mV from its operating point. From the run named above:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ms
     - idd_peak_ua
   * - tt
     - 0.34
     - 7.9
   * - ss_cold
     - 0.47
     - 5.7
   * - ff_hot
     - 0.34
     - 9.8
   * - cold_bcs
     - 0.41
     - 5.6

The project row startup holds settle_ms to 1 ms at every corner. A copy of the
tt deck that also wrote the inner nodes shows the sequence. The pre-charge holds
V_LP at the replica's 0.710 V until V_TMR crosses the inverter's threshold at
about 0.26 ms, 2.8 mV above the operating V_LP of 0.707 V, and SENSE then
comes within 2 mV at 0.34 ms. The supply current peaks at 1.4 us, while VDD is
still near 0.45 V and the bench already holds FB at 1.2 V. The cause of that
peak within the block was not traced further. The hand-sized block peaked at
1.98 uA at tt.

Mismatch
--------

The offset and limiter rows run 40 mismatch samples at tt, ss_cold and
ff_hot with the kit's mismatch models. From the run named above:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - offset, mean minus 3 sigma (mV)
     - -9.2
     - -5.5
     - -12.2
     - -20
   * - offset, mean plus 3 sigma (mV)
     - 10.4
     - 15.8
     - 6.3
     - 20
   * - least limit_ratio of 40 samples
     - 1.73
     - 1.65
     - 1.88
     - 1.5
   * - sigma of ln(limit_ratio)
     - 0.088
     - 0.115
     - 0.067
     - 0.173

Kaolin's Pelgrom sum gives an offset sigma of 3.00 mV at tt from the
coefficients above, with the load's mismatch referred to the input by the
ratio of its gm/I_D to the pair's, and the 40 samples give 3.26 mV. For the
limiter, M0 against its replica and M2 against its double copy give a sigma of
ln(limit_ratio) of 0.101 at ss_cold, and the samples give 0.115. Each of
these predictions is compared with a hand calculation in
``tests/test_devices.py``. The limit stays above I_LP while ln(limit_ratio)
stays above 0, which is 6.0 sigma of the samples at ss_cold.

Review runs
-----------

.. list-table::
   :header-rows: 1

   * - Finding
     - Run
     - Result
   * - 1, the chain's levels
     - op bench at every corner, and Kaolin's level check
     - V_AMP within 0.35 V of the balanced output, every current source
       in saturation
   * - 4, M0's limit
     - op bench limiter probe, and 40 samples at three corners
     - 2.00, 1.99 and 2.12 at tt, ss_cold and ff_hot, least sample 1.65
   * - 5, the source shift
     - op bench at every corner
     - V_LP0 minus V_E0 of 0.247 to 0.326 V
   * - 6, the shaper
     - tests/test_shaper.py
     - 3.162 MOhm, 19.96 mV for 4.7 fC, and a positive SENSE
   * - 7, the offset budget
     - 40 samples at three corners against Kaolin's Pelgrom sum
     - sigma 3.26 mV at tt against 3.00 mV predicted
   * - second review, case 1
     - startup bench at every corner
     - settled in 0.47 ms at worst
   * - second review, case 2
     - limiter rows over 40 samples at three corners
     - at least 6 sigma from a limit below I_LP

Against the hand-sized circuit
------------------------------

The hand-sized netlist that came before the generated one is kept as
``tests/cases/hand_blh.spice``. Its figures come from
``signoff run signoff/blh.toml`` at commit e4f80d6, the generated block's from
the run named above. Both are at schematic level, and each figure is the worst
over the corners, as signoff reports it.

.. list-table::
   :header-rows: 1

   * - Row
     - Hand-sized
     - Generated
     - Limit
   * - supply_current (uA)
     - 0.702
     - 0.745
     - 2
   * - offset_3sigma (mV)
     - 12.3
     - 15.8
     - 20
   * - lp_shift (V)
     - 0.246
     - 0.247
     - 0.2 to 0.4
   * - amp_balance (V)
     - 0.348
     - 0.344
     - within 0.5
   * - headroom_tail (V)
     - 0.713
     - 0.641
     - at least 0
   * - headroom_pair (V)
     - 0.650
     - 0.749
     - at least 0
   * - headroom_load (V)
     - 0.230
     - 0.225
     - at least 0
   * - headroom_nl_sink (V)
     - 0.067
     - 0.117
     - at least 0
   * - headroom_m1 (V)
     - 0.0458
     - 0.0468
     - at least 0
   * - headroom_m2 (V)
     - 2.052
     - 1.999
     - at least 0
   * - limit_ratio
     - 1.649
     - 1.649
     - at least 1.5
   * - limit_spread
     - 0.1147
     - 0.1149
     - at most 0.173
   * - startup (ms)
     - 0.49
     - 0.47
     - at most 1
   * - lpstage.area_um2
     - 7996
     - 4071
     -

The generated block meets every row that the hand-sized one meets, and its
source shift, the headroom of M1 and of the NL sink, and its start-up are
better. These figures are worse, and this is why.

- The supply current is 0.043 uA higher. The engine's g0 is 1.84 uS against
  1.56 uS, and the output nMOS at a V_LP of 0.7 V works in moderate inversion,
  so each of the two output branches carries 156 nA against 108 nA. The smaller
  I_NL and tail give back 57 nA of the 96 nA.
- The offset's 3-sigma bound is 3.4 mV wider. The pair and the load are sized
  to a 3 mV sigma, with 22 and 37 um2 against the hand-sized 12 and 32 um2, and
  the gain nearest the point's A_AMP is about 77 at ss_cold against about 100,
  so a like balance gives 4.4 mV of systematic offset against 3.3 mV.
- The tail's headroom is 72 mV lower at ss_cold. The pair runs at L = 4 um,
  for the gain, and needs a larger gate-source voltage, which lifts the tail.
- The headroom of M2 is 53 mV lower, since V_LP is set to 0.7 V at tt against
  the hand-sized 0.647 V. That keeps 0.117 V on the NL sink at ss_cold against
  0.067 V.
- The headroom of the load is 5 mV lower, where V_AMP at ss_cold sits nearer
  V_X once the balance is centred over the corners.
- The limiter's spread is 0.0002 higher, the same to three digits, because
  Kaolin keeps M0 and M2 at the least width, which are the hand-sized devices.

LP stage layout
---------------

``layout/lpstage.py`` draws the LP stage with the kit's SG13_dev PCells from
the sizes in ``cells/blh.sizes.json``, and ``layout/draw.py`` holds the guard
ring, via stack, strap and pin helpers that the whole block will reuse.
``make gds`` writes ``build/gds/lpstage.gds``. The script draws any count of
series devices in M2, its copies, M0 and the replica, and any count of C2
units, and it refuses sizes that it cannot draw, such as a stacked M1.

The C2 units sit in an array, as square as their count allows, at the top of
the cell, on one Metal5 bottom plate (V_LP) under one TopMetal1 sheet (VSS). A
Metal4 plate on VSS lies under the array. The kit allows no Metal4 wider than
30 um without slits (Slt.c.M4) and no slit under a MIM (Slt.e1_M4), so the
shield has openings under the MIMs, where the bottom plate sees only the
substrate. Keep every other net out of the area under the array.

The M2 group sits below the array in one N-well with a VDD ring. M1 sits in
its own N-well whose ring is tied to its source by metal, right above M0's
drain, so node E is one short Metal2 wire. M0, its replica and the
source-shift diode sit in a VSS ptap ring at the bottom, with M0 and its
replica side by side in the same orientation. Every port of ``lpstage`` and
the inner net E are labelled on metal in the top cell.

From ``signoff run signoff/blh.toml`` in the run named above, with the two
C2 units of the default specification:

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
     - 4071
   * - wiring on E
     - 0.91 fF, against a budget of 2 fF
   * - wiring on V_LP
     - 115 fF, so C2 is about 2.09 pF in all

The layout was also drawn and passed DRC, LVS and extraction from the
hand-sized netlist's sizes and from a test case with one 34 um C2 unit, a
stack of three in M2, a stack of two in M0 and a 1 um wide M1, each in a copy
of the tree with the netlist rendered from the same sizes.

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
     - 19.1 pA
     - 17.1 pA
   * - C2
     - 1.98 pF
     - 7.97 pF
   * - A_AMP
     - 68.8
     - 100
   * - g0 at tt
     - 1.84 uS
     - 1.56 uS
   * - V_LP0 - V_E0
     - 0.28 V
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
     - 5,098
     - 11,370
     - 12,000
   * - leakage_ratio
     - 191 (ff_hot)
     - 171 (ff_hot)
     - 10

The hand-sized circuit meets every constraint, and the engine reaches the
same constraints with less than half of the area, mostly by a C2 of 1.98 pF
in place of 7.97 pF. Its point sits on several bounds at once. The small C2
makes (19) bind at cold_bcs, where C2 is 10 % low, and the slow recovery from
the larger undershoot binds the recovery row. The engine's margins are the
ones that the specification names, the factor lambda = 2 on (14), half of the
vfp_single limit for (19), and 75 % of the leak_gain_loop and supply_current
limits. No further margin is kept, so a point on a bound is only as good as
the model at that bound.

The model's supply current and area are estimates. At tt the model gives
0.63 uA for the hand-sized circuit, and the op bench measures 0.695 uA, so the
model is 9 % low. For the engine's own point it gives 0.62 uA, where the op
bench measures 0.735 uA on the generated block, 18 % more. The model takes the
output current from g0 as g0 n V_T, which gives 101 nA at the engine's g0,
where the output device at 0.7 V works in moderate inversion and carries
156 nA in each of the two output branches. That accounts for 110 nA of the
113 nA gap. The device sizing predicts 0.742 uA from the tables, and the
engine's supply row keeps 25 % of the limit in hand, so neither gap threatens
the row.
The area is 3,000 um2 for the fixed parts plus the MIM area of C1 and C2 with
50 % for packing. The drawn LP stage of the generated block takes 4,071 um2 of
the 5,098 um2 that the model gives for the whole block, so the area estimate
stays untested until the whole block is drawn.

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
     - 4.5
     - 3632
     - 5160.5
   * - optuna
     - 56.1
     - 2001
     - 5885.8

The objective is the area in um2 plus 100 per uA of supply current. optuna
ends 14.1 % above scipy, where ``tests/test_optimise.py`` asks for 5 %. Both
points meet every constraint. Three further runs of the optuna search, each
with one setting changed, came no closer than 7.6 %. They were run on the
specification before its shift range moved from 0.25 to 0.28 V, when scipy's
objective was 4948.2.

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

The same run of ``make bench`` then timed the whole flow from the
specification to a netlist, that is designing with scipy, sizing from the
tables and rendering, beside one op bench run at tt through
``signoff sim signoff/blh.toml op --corner tt --schematic``.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - design, size and render
     - 13.6
   * - op bench at tt, one run
     - 4.5

The flow takes 3.0 times as long as one op bench run. Most of the sizing time
goes into the table look-ups of its three passes.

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

The rows above are met at schematic level only. The whole BLH has no layout
yet, so no row is met after extraction. Only the LP stage is laid out, and it
is checked by DRC, LVS and extraction alone. The extracted LP stage has not
been simulated. The leak, loop, pulse, pair, noise and rate benches are not
built, so the leakage gain, phase margin, undershoot and slew-rate rows are not
measured, and the engine's predictions of them stand unchecked for the
generated block. The crossing study has not been run beyond the cold_bcs
corner. The device tables were compared with a direct operating point at one
grid point and one point between grid points only. Each of these stands in
``signoff/pending``.
