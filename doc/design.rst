BLH design notes
================

This note describes the baseline holder that Kaolin generates into
``cells/blh.spice`` from ``specs/blh_sg13g2.yaml``, how its devices are sized,
and the runs that check it. It also sets the block beside the hand-sized
circuit that came before it. To change the block, you change the
specification, the device tables or the template, run ``make views`` and
commit ``cells/blh.sizes.json`` and ``cells/blh.spice``.

The block was designed again at commit cc4c264, after Kaolin's undershoot and
recovery model was mended. "A new design point" sets the two points side by
side. The section "Devices", the sections from "Operating point" to
"Mismatch", "Review runs" and "Against the hand-sized circuit" give figures of
the earlier point, each with the run that made it, unless they say otherwise.
The report "BLH predictions and measurements" gives every figure of the
present point at every corner.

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

The sink and source currents in the table are those of the earlier point at
tt, from the op bench in the run of ``.ci/run`` on a clean clone at commit
7eaa686. The gains come from the same run. For the present point,
``signoff sim signoff/blh.toml op --corner C --schematic`` at ss_cold and
ff_hot at commit 41b154e gives the same gains.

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
sg13_hv_pmos or cap_cmim), and no subcircuit instance carries m=. The sizes
below are those of the earlier design point. The currents come from the op
bench at tt in the run of ``.ci/run`` on a clean clone at commit 7eaa686, read
from the kit's PSP model at the first operating point.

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

The report "BLH predictions and measurements" sets each predicted figure beside
its measurement at every corner. In the run at commit 7eaa686 the supply
current and I_LP lie within 1 % of the predictions, the levels and headroom
within 11 mV, and the offset sigma and the limiter's spread are 7 to 14 % above
them. ``tests/test_devices.py`` compares the predictions at tt with the op
bench figures of the same netlist, kept in
``tests/cases/devices/measured.txt``.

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
in the run of ``.ci/run`` on a clean clone at commit 7eaa686. The corner
cold_bcs is the ss_cold transistors and supply with the bcs passives, and
gives the same DC levels as ss_cold.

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
of ``.ci/run`` on a clean clone at commit d5de759, run with ngspice after a
``show all`` line. That run's netlist held the earlier point as sized before
the three passes of "Devices", with a 0.7 um output nMOS at 164 nA. The copies
are not committed, because the device names that they probe change once the
block is extracted.

At ff_hot the op bench measures 22.8 pA into V_LP, against 19.1 pA at tt. Part
of the rise is drain leakage of M2 and the boost source, which the tables hold,
so Kaolin predicts 22.8 pA there too. The M2 copies leak in the same way into
N_R, so the limit ratio rises to 2.12 rather than falling. The plan's budget
for LP-node leakage (10 % of I_LP) is not yet a row, and this figure stands on
the pending list.

A true DC point
~~~~~~~~~~~~~~~

Every bench starts its transient or AC analysis from the operating point that
ngspice solves. That point must be the circuit's own DC state, or a pulse
bench would measure a drift of the baseline as part of its undershoot. The
dcpoint bench, ``benches/dcpoint.sp``, solves the operating point, runs 400 us
of transient from it with no stimulus, and hands both to
``benches/dcpoint.py``. The script prints ``sense_drift_mv``, the change of
SENSE over those 400 us, and ``node_drift_mv``, the largest change of any other
node, device nodes included. The project rows dc_point_sense (at most 0.1 mV)
and dc_point_nodes (at most 1 mV) hold them at every corner.

With ngspice's default gmin of 1e-12 S the operating point and the transient
disagree. At ff_hot SENSE moved by 0.170 mV, V_AMP by 16 mV and the boost node
``xstart.boost_lp`` by 1.79 V over the 400 us, and the boost node was still
falling at the end. The operating point itself is close to the true DC state,
but in the transient gmin draws about 0.6 pA from V_LP, which carries only
about 20 pA, and it pulls the floating source nodes of the two boost devices,
whose switches are off. Set gmin to 1e-15 S for every bench, in the
``[spice]`` table of ``signoff/blh.toml``, and the two agree. The operating
point moves by less than 0.02 mV on every node.

.. list-table:: Drift over 400 us from the operating point
   :header-rows: 1

   * - Corner
     - sense_drift_mv, gmin 1e-12 S
     - node_drift_mv, gmin 1e-12 S
     - sense_drift_mv, gmin 1e-15 S
     - node_drift_mv, gmin 1e-15 S
   * - tt
     - not run
     - not run
     - 4.2e-7
     - 2.7e-5
   * - ss_cold
     - not run
     - not run
     - 4.2e-8
     - 3.4e-5
   * - ff_hot
     - 0.170
     - 1793
     - 9.1e-8
     - 0.0115
   * - cold_bcs
     - not run
     - not run
     - 1.2e-7
     - 3.1e-5

The values come from ``signoff sim signoff/blh.toml dcpoint --corner C
--schematic`` at commit 5a2d94c, and the gmin 1e-12 S column from the same
command on a copy of the configuration with the ``options`` line emptied. At
ff_hot the largest drift with gmin of 1e-15 S is 0.0115 mV on
``xstart.boost_lp``. A stand-alone ngspice run of a copy of the ff_hot op deck,
with the transient's last point set against the operating point node by node,
gave 0.0116 mV there.

The crossing at sf, 3.0 V and -40 C showed two further faults of the DC
point, both found by stand-alone ngspice runs of copies of the op deck there.
First, the two boost sources then sat below their switches, and with the
switches off the node between each pair floated at a balance of the two
devices' leakage currents. The solver picked that node's value, and where
Newton converged it gave ``xstart.boost_lp`` at 1.89 V against 2.78 V at the
end of a 3 ms power-up. Kaolin's template now puts each switch between its
source and the node that it feeds, so that an off switch leaves the source's
drain at VDD, a state that the circuit defines. Second, the loop's
conductances at that crossing fall below ngspice's default pivot tolerance of
1e-13, the solver refuses them as pivots, and gmin and source stepping fail.
With the mended netlist the nominal operating point converged, but 15 of 80
mismatch samples of the op bench at sf and -40 C, at 3.0 V and 3.6 V, did
not. On the present netlist, which the two kept corners below resized
slightly, samples 10, 23 and 32 of 40 at 3.0 V still fail. The ``[spice]`` options of ``signoff/blh.toml`` set ``pivtol=1e-18``,
and all 80 converged. Raising gmin to 1e-14 S or 1e-13 S, lowering abstol to
1e-14 A, raising the iteration limits, or a nodeset of V_LP at 0.7 V left
between 15 and 74 of them failing.

``tests/test_dcpoint.py`` keeps the crossing as a case. A deck at sf, 3.0 V
and -40 C checks that the operating point of ``cells/blh.spice`` lies within
0.1 mV of the end of a power-up on SENSE and within 1 mV on the boost node,
that the netlist before the mend leaves the boost node more than 0.5 V from
it, and that mismatch sample 10 fails with the default pivot tolerance and
converges with the configuration's options.

Start-up
--------

At power-on C2, C1 and the timer capacitor start empty. The timer node V_TMR
charges at about 0.9 nA into 0.26 pF, 3.5 mV/us at tt in the stand-alone runs
that "The supply at power-on" below describes. While it is below the inverter's
threshold, PC closes XSW and XSWR, so V_LP follows the output replica V_REP and
N_R gets a head start. While V_TMR is more than a threshold below VDD, XSBL and
XSBR feed the boost sources, which raise I_LP and M0's limit. The replica's
error then clears at the boosted rate. The boost fades as V_TMR reaches VDD,
and in normal operation every start-up path is off.

The pre-charge needs VDD to rise faster than V_TMR charges. After a slower
supply ramp, such as one of several milliseconds, the timer follows VDD, PC
never closes XSW and XSWR and the boost stays off, so the pre-charge fails to
act. V_LP then charges from empty at I_LP alone, and the baseline settles as
slowly as case S1 under "Second review" in the "Design review" describes. The
startup bench and the row startup cover the 10 us ramp only.

The startup bench, ``benches/startup.sp``, ramps VDD, REF and IBIAS from zero
in 10 us with uic, and ``benches/settle.py`` reports the last time at which
SENSE lies more than 2 mV from its operating point. From the run of
``.ci/run`` on a clean clone at commit 7eaa686:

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

The project row startup holds settle_ms to 1 ms at every corner. A copy of
that run's tt deck that also wrote the inner nodes shows the sequence. The
pre-charge holds V_LP at the replica's 0.710 V until V_TMR crosses the
inverter's threshold at about 0.26 ms, 2.8 mV above the operating V_LP of
0.707 V, and SENSE then comes within 2 mV at 0.34 ms. The supply current
peaks at 1.4 us, while VDD is still near 0.45 V and the bench already holds FB
at 1.2 V. "The supply at power-on" below traces that peak to the bench's shaper.
The hand-sized block peaked at 1.98 uA at tt.

The supply at power-on
~~~~~~~~~~~~~~~~~~~~~~

The startup bench's supply current shows two events, and only the second
belongs to the block. During the ramp the whole-wave peak, ``idd_peak_ua``,
reaches 5 to 9 uA for about 0.7 us, and it comes from the bench. The
behavioural shaper holds its input FB at 1.2 V by an ideal source from the
first instant. While VDD lies below FB, the output source XMOP conducts from FB
into VDD through its channel and its drain junction, up to 59 uA at tt. The
shaper turns that current into SENSE, which has no supply rails in the bench
and rises to 89 V at tt. Once VDD passes about 0.45 V the back-feed ends and
SENSE falls at 87 V/us. The fall reaches VDD through the gate of the input
device XMP1, whose channel is accumulated and whose well is VDD. Its gate
capacitance, Cox W L = 4.97 fF/um2 x 5.48 um x 4 um = 109 fF, gives 9.5 uA at
that rate. The simulation gives 9.4 uA into XMP1's well, less 2.4 uA that FB
still feeds back through XMOP, so the supply reads 7.0 uA. In a chip SENSE
stays within the shaper's supply, and a swing of 3.3 V in 1 us through the
same 109 fF draws 0.36 uA. If the shaper's input can stand near 1.2 V before
the block's VDD rises, however, XMOP feeds VDD from FB as in the bench.

After the ramp the block's own start-up draw remains. While V_TMR crosses the
threshold of the inverter XINP and XINN, both devices conduct, and their
crowbar current adds to the operating current. The timer rises at 3.5 mV/us at
tt, so the crossing is slow and the crowbar lasts about 0.17 ms at half
height. The 10 um length of both devices keeps it near 1 uA. At the peak no
other branch differs from its end current by more than 10 nA. The current
density of the device tables at the two gate drives, with W/L of 0.6/10 for
XINP and 0.3/10 for XINN, puts the peak where the two saturated currents are
equal. It gives 1.17, 0.81 and 1.54 uA at V_TMR of 1.51, 1.41 and 1.61 V at tt,
ss_cold and ff_hot, and the simulation gives 1.15, 0.78 and 1.52 uA in XINP at
1.50, 1.39 and 1.60 V. The smaller of the two currents, integrated over V_TMR
and divided by the timer's slope, gives 233, 183 and 286 pC of charge, against
220, 169 and 272 pC in the simulation.

``benches/settle.py`` prints that draw as ``idd_start_ua``, the greatest supply
current from the first sample at which VDD is within 1 % of its end value,
together with its time from the start of the ramp, ``idd_start_us``, and the
charge drawn above the end current from that sample on, ``start_charge_pc``.
The supply current includes the 100 nA that IBIAS takes.

.. list-table:: Supply current at power-on
   :header-rows: 1

   * - Corner
     - idd_peak_ua
     - at (us)
     - Branch
     - idd_start_ua
     - idd_start_us
     - start_charge_pc
     - Branch
   * - tt
     - 6.97
     - 1.36
     - XMP1's gate, from the bench's SENSE
     - 1.85
     - 263
     - 220
     - XINP and XINN crowbar
   * - ss_cold
     - 5.06
     - 1.35
     - XMP1's gate, from the bench's SENSE
     - 1.48
     - 411
     - 169
     - XINP and XINN crowbar
   * - ff_hot
     - 9.06
     - 1.62
     - XMP1's gate, from the bench's SENSE
     - 2.23
     - 185
     - 272
     - XINP and XINN crowbar
   * - cold_bcs
     - 5.09
     - 1.33
     - XMP1's gate, from the bench's SENSE
     - 1.47
     - 332
     - 146
     - XINP and XINN crowbar
   * - ff, 3.6 V, -40 C
     - 5.92
     - 1.16
     - XMP1's gate, from the bench's SENSE
     - 2.75
     - 407
     - 644
     - XINP and XINN crowbar

The corner rows come from ``signoff sim signoff/blh.toml startup --schematic
--corner C`` on the circuit of commit 4549752, with the deck's VDD column and
the figures of ``benches/settle.py`` that this section describes. The branches
come from stand-alone ngspice runs of copies of the tt, ss_cold and ff_hot run
decks with a 0 V source on every VDD terminal of every device, for 30 us with
steps of at most 5 ns (10 ns at ff_hot) and for the bench's 3 ms with its 2 us
steps. The last row is a stand-alone run of a copy of the ff_hot deck with the
kit's ff devices at 3.6 V and -40 C and typical passives, the crossing of the
crossing study with the largest crowbar. At ff_hot the stand-alone run gave
2.226 uA at 185.0 us and 271.7 pC, against the bench's 2.230 uA, 185.3 us and
271.8 pC. None of these copies is committed.

The draw matters little to one channel. Its peak lies at 1.5 to 2.2 uA at the
corners against 0.70 uA in operation, it lasts about 0.2 ms and it takes 0.15
to 0.27 nC. It passes the 2 uA of the supply row only at ff_hot, for 46 us with
5 pC above 2 uA, and at the crossing ff, 3.6 V and -40 C, for 198 us with 73 pC
above it. A supply shared by many channels that power on together sees the
sum, since every channel's timer starts with the ramp and the crowbars
coincide within the spread of the timers. For N channels it must deliver up to
2.2 N uA at the corners and 2.75 N uA at that crossing for about 0.2 ms, three
to four times the 0.70 N uA of operation. Where it is sized for the 2 N uA of
the supply row, its decoupling must hold up at most 73 N pC. The spike during
the ramp does not add to this, since it belongs to the bench.

The project row startup_peak holds ``idd_start_ua`` to at most 4 uA, twice the
2 uA per channel of the supply row. The block meets it with a margin of 1.8 at
ff_hot and 1.46 at the crossing ff, 3.6 V and -40 C. A start-up that draws a
crowbar fails it. With XINP and XINN at 1 um length, a copy of the tt deck
draws 14.4 uA after the ramp. A path that the start-up leaves on fails it where
it draws more than 3.3 uA above the operating current. A smaller path left on,
such as a timer that stops at the inverter's threshold with 1.15 uA of crowbar,
passes this row. The row does not judge ``idd_peak_ua``, which measures the
bench's shaper.

Leakage gain
------------

The leak bench, ``benches/leak.sp``, closes the loop as the op bench does and
draws a DC current out of the shaper input, as detector leakage does. It
solves the operating point with no leakage and again with 5 nA, and prints the
change of SENSE per nA as ``gain_mv_per_na`` and ``gain_uv_per_na``. The row
leak_gain judges the first (at most 5 mV/nA) and leak_gain_loop the second (at
most 20 uV/nA). The bench lists ``gain_mv_per_na`` under ``as_printed``, since
sign-off otherwise takes a figure about 600 times under its limit for a missing
unit prefix.

A 5 nA step moves SENSE by only about 43 uV, so the bench sets its own
tolerances in its control section, reltol of 1e-7, vntol of 100 nV and abstol
of 100 fA, with the Newton iteration limits itl1 and itl2 raised to 2000.
ngspice takes itl2 for each gmin step of an operating point, and without it
the operating point at ss_cold failed. It prints the
gain only where leakage raises SENSE, so a loop of the wrong sense leaves the
figures missing and both rows fail, rather than meeting their upper limits
with a negative gain. Tightened tenfold
in copies of the run decks, the figure moved by at most 2.8 ppm at any corner.
A hundredfold tightening did not converge at tt.

These values come from ``signoff run signoff/blh.toml`` at schematic level, in
the run of ``.ci/run`` on a clean clone at commit 5a2d94c.

.. list-table:: Leakage gain
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - cold_bcs
     - Limit
   * - gain_uv_per_na (uV/nA)
     - 8.61
     - 8.86
     - 8.64
     - 8.86
     - at most 20
   * - Kaolin's prediction (uV/nA)
     - 8.61
     - 8.53
     - 8.59
     - 8.53
     -

The closed-loop leakage gain is 1/(A_AMP g0) over the gains of the NL follower
and of M1. At tt the sizes file gives A_AMP of 83.47 and g0 of 1.835 uS, so
1/(A_AMP g0) is 6.53 uV/nA. The follower gains in the circuit are 0.787 and
0.984, from the loop bench's stage gains at 1 mHz, and the hand value is
therefore 8.43 uV/nA, 2.2 % under the bench. The circuit's A_AMP of 86.5 and g0
of 1.75 uS, 3.6 % above and 4.8 % under the sizes file's, account for the rest.

The engine's design point, from ``python -m kaolin predict
build/design/blh.point.json``, gives 13.3 uV/nA at tt, 54 % above the bench.
It carries the point's A_AMP of 68.8 rather than the realised 83.5, and the
specification's follower gains of 0.85 and 0.7, whose product 0.595 lies well
under the circuit's 0.774. M1 sits in its own well tied to its source, so it
has no body effect and follows with a gain of 0.98. Kaolin's sizes file now
takes both follower gains from the device tables at the operating point, which
puts its prediction within 4 % of the bench at every corner. The design point
still uses the specification's values, and this stands on the pending list as
kaolin:engine:followers.

The fault leak_open_loop, ``tests/faults/leak_open_loop.patch``, holds the
BLH's FB at 1.2 V with a bench source of its own, so the shaper input carries
the leakage alone. SENSE then moves by the shaper's H(0), 3162 uV/nA at every
corner. leak_gain still passes at 3.16 mV/nA, which is why leak_gain_loop
exists, and leak_gain_loop fails, so sign-off counts the fault as caught.

Loop gain
---------

The loop bench, ``benches/loop.sp``, breaks the loop at FB with a probe of two
sources that are zero at DC, so the loop keeps its operating point. FB is a
current output of high impedance, and the shaper holds its input at 1.2 V with
an ideal source, so a voltage injection alone reads nothing there. The bench
uses the loop-gain probe of "Striving for Small-Signal Stability" (IEEE
Circuits and Devices Magazine, 2001), known as Tian's method. One AC run drives
the series source Vprobe, a second drives the current source Iprobe into FB,
and the loop gain T follows from the shaper input's voltage v_in in the first
run and the current i_in into the shaper in the second, as 1 + T = 1/(i_in -
v_in). T is positive at low frequency. On a deck of one transconductor with 1
MOhm on each side of the break, the formula gave the hand return ratio of 50,
where current injection alone gave 101. ``tests/test_loopgain.py`` runs that
deck, ``tests/cases/loop/probe_check.sp``, with the bench's own loop-gain line
put into it.

Both runs sweep from 1 mHz to 100 MHz at 200 points per decade. The script
``benches/loopgain.py`` prints these figures.

.. list-table:: Loop bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - pm_deg
     - 180 deg plus the phase of T where its magnitude crosses 1, the phase
       unwrapped from the lowest frequency
   * - ugf_khz
     - the frequency of that crossing
   * - gain_db
     - the magnitude of T at 1 mHz, far below the dominant pole
   * - pm_check_deg, ugf_check_khz, gain_check_db
     - the same figures from the check loop below

The script interpolates the gain in dB and the phase linearly in log frequency
between the points on either side of a crossing. Where the gain crosses unity
more than once, the crossing with the least margin gives both figures. The
script fails, and the row is not measured, when the gain is not above unity at
the lowest frequency or not below it at the highest, when the loop is not
negative feedback at the lowest frequency, when the phase moves by more than 45
deg between two points before the last crossing, or when the file is missing or
garbled. A rerun of the tt deck at 2000 points per decade moved pm_deg by
0.0002 deg. The deck also prints the stage gains at 1 mHz, as ``a_amp``,
``nl_gain``, ``lp_gain`` and ``g0_us``.

The same deck holds a second copy of the loop, broken in another way. A 1 TH
inductor carries the DC current from FB to the shaper input, and 1 F grounds
FB for AC, so a zero-volt source in FB reads the BLH's return current while an
AC current drives the shaper input. Its figures equal the probe's to the five
digits printed at every corner. Both methods rest on the shaper's ideal input,
so they would fail together if that input were not ideal.

From the run at commit 5a2d94c, with Kaolin's predictions from the sizes file:

.. list-table:: Loop gain
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - cold_bcs
     - Limit
   * - pm_deg (deg)
     - 79.2
     - 79.0
     - 77.2
     - 77.0
     - at least 60
   * - Kaolin's pm_deg (deg)
     - 75.6
     - 76.2
     - 71.7
     - 74.1
     -
   * - ugf_khz (kHz)
     - 14.38
     - 16.58
     - 15.48
     - 20.15
     -
   * - Kaolin's ugf_khz (kHz)
     - 14.40
     - 17.11
     - 15.32
     - 20.90
     -
   * - gain_db (dB)
     - 51.4
     - 51.1
     - 51.3
     - 51.1
     -

The margin is least at cold_bcs, where C2 is smallest and the unity-gain
frequency highest. Kaolin's architecture (Budgets) expected omega_u to double
at -40 C, but it rises
by 1.15 times at ss_cold and 1.40 times at cold_bcs, because the realised
A_AMP falls in the cold.

By hand at tt, the loop gain is A_AMP g0 H(0) times the follower gains, 375
(51.5 dB) with the sizes file's A_AMP and g0 and the measured follower gains,
and omega_LP is I_LP/(n V_T C2), 246 rad/s with I_LP of 19.13 pA and C2 of
1.974 pF. Their product gives a unity-gain frequency of 14.70 kHz, 2.2 % above
the bench, and the bench's A_AMP g0 is 1.4 % lower than the sizes file's.

Kaolin's phase margin lies 2.7 to 5.4 deg under the bench. Copies of each
corner's deck that write out each stage's ratio show why. At tt the stages lag
2.6 deg in the shaper, 8.3 deg in the amplifier, 1.9 deg in the NL stage and
88.0 deg in the LP stage, where the model takes 2.6, 8.5, 3.4 and 90 deg. The
model places the NL pole at K/(n V_T), near 250 kHz, while the circuit's lies
near 430 kHz, and the LP stage lags about 2 deg less than 90 deg. The
prediction is therefore on the safe side. The design point itself, from
``python -m kaolin predict``, gives 81.7, 80.2, 82.5 and 78.6 deg, with a
unity-gain frequency 23 to 53 % low, for the reasons given under Leakage gain.

Pulse response
--------------

The pulse bench, ``benches/pulse.sp``, starts each transient from the
operating point without ``uic``. At 20 us it draws a charge Q out of the
shaper input as (Q/tau_SH)e^(-t/tau_SH). The first transient uses 4.7 fC,
which gives a 20 mV peak at SENSE, and the second 235.7 fC, which gives 1 V,
both from the shaper's peak of 0.224 Q H(0)/tau_SH. The bench writes SENSE,
V_NL, V_LP and E, and ``benches/pulse.py`` prints these figures. The baseline
is SENSE at the last sample before the pulse.

.. list-table:: Pulse bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - vfp_mv
     - the baseline minus the lowest SENSE after the 20 mV pulse's peak
   * - vfp_large_mv
     - the same after the 1 V pulse
   * - recovery_us
     - the time from the 20 mV peak until SENSE stays within 0.5 mV of the
       baseline
   * - peak_mv
     - the 20 mV pulse's peak above the baseline
   * - peak_ratio
     - peak_mv over the peak of the shaper alone, with the same charge and
       step
   * - nl_slew_v_per_us
     - the mean fall rate of V_NL during the 1 V pulse, between 25 % and 75 %
       of its drop to its lowest point

In the middle of that fall the NL follower is cut off, so C1 discharges at
I_NL alone and the rate is K = I_NL/C1. Each window runs 500 us past the pulse.
The undershoot reaches its minimum 3.3 to 4.7 us after the pulse, and the
recovery's tail decays with a time constant of 6.0 to 8.9 us over the
corners. The script fails, and prints nothing, when SENSE is still outside
the 0.5 mV band at the end of the window or has been inside it for less than
100 us, 11 of the slowest tail time constants.

From the run of ``signoff run signoff/blh.toml`` at commit 08dd30a, on the
present design point, at schematic level, with Kaolin's predictions from the
sizes file:

.. list-table:: Pulse response
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - cold_bcs
     - Limit
   * - vfp_mv (mV)
     - 0.62
     - 0.54
     - 0.75
     - 0.65
     - at most 5
   * - Kaolin's vfp_mv (mV)
     - 0.58
     - 0.51
     - 0.66
     - 0.62
     -
   * - vfp_large_mv (mV)
     - 0.72
     - 0.62
     - 0.91
     - 0.76
     - at most 5
   * - Kaolin's vfp_large_mv (mV)
     - 0.63
     - 0.56
     - 0.77
     - 0.68
     -
   * - recovery_us (us)
     - 9.1
     - 4.3
     - 12.7
     - 8.0
     - at most 50 (stretch)
   * - Kaolin's recovery_us (us)
     - 7.0
     - 4.1
     - 9.5
     - 6.1
     -
   * - peak_ratio
     - 1.0011
     - 1.0011
     - 1.0011
     - 1.0011
     - 0.98 to 1.02
   * - nl_slew_v_per_us (V/us)
     - 0.092
     - 0.076
     - 0.109
     - 0.092
     - at most 0.176
   * - Kaolin's K (V/us)
     - 0.099
     - 0.085
     - 0.118
     - 0.103
     -

On the earlier point, in the run at commit 5a2d94c, the bench gave 0.62,
0.53, 0.75 and 0.64 mV for vfp_mv and 0.71, 0.60, 0.90 and 0.74 mV for
vfp_large_mv, while Kaolin's model of that time predicted 1.19 to 3.15 mV and
3.44 to 4.54 mV. "The undershoot model" says why.

The time step is held at 20 ns over the whole transient, since ngspice has no
largest step for one interval. At tt, halving it moves the peak from 19.991 to
19.970 mV, by 0.11 %, and vfp_mv by 0.08 %. Tightening reltol from 1e-3 to 1e-4
or 1e-7 moves the peak by under 0.15 %. The shaper alone, with the same charge
and step, peaks at 19.963 mV, and the hand value is 19.939 mV, so the bench's
peak agrees with both within 0.3 %. The deck holds a second shaper with the
same charge and no BLH, and prints its peak as ``shaper_peak_mv``. The script
prints the ratio of the two peaks as ``peak_ratio``, and the project row
pulse_peak holds it between 0.98 and 1.02 at every corner. The signal source is
behavioural and sets no breakpoint, so the bench puts one at the start of the
pulse with a dummy source. Without it a step straddles the start, and the peak
reads 1.5 % high at a 5 ns step. These accuracy runs, like the other
stand-alone runs of this section, are ngspice runs of copies of the signoff run
decks with the kit's ``.spiceinit``, and they are not committed.

At tt the op point gives 9.49 nA in the NL sink and C1 is 0.1176 pF, so
I_NL/C1 is 0.0807 V/us, against 0.0786 V/us measured. The 2.7 % is the rest of
the V_NL node, M1's gate and the follower's and the sink's junctions, about
3 fF.

The rest of this section was run on the earlier design point. Node E of the
extracted LP stage, ``signoff extract signoff/blh.toml lpstage``, carries 0.909
fF of wiring. The devices add 0.486 fF, read from the kit's PSP model at the
operating point as the drain junction and gate-drain overlap capacitances of M1
and M0A, so C_E is 1.394 fF. With it, (19) gives 1.144 mV at tt with the
point's g0, C2 and shift. The schematic bench measures 0.619 mV, a factor of
1.85 under (19). The gap is mostly the wiring, which the schematic does not
have. With the schematic's own C_E of 0.486 fF, (19) gives 0.400 mV, and the
schematic bench lies 1.55 times above it for the 20 mV pulse and 1.77 times for
the 1 V pulse. With the extracted LP stage in place of the schematic one, in a
copy of the tt deck whose ``cells.spice`` takes the ``lpstage`` subcircuit from
``build/extracted/lpstage.spice``, the bench measures 1.199 mV for the 20 mV
pulse and 1.367 mV for the 1 V pulse, 1.05 and 1.19 times (19), and at ff_hot
1.448 and 1.735 mV. The undershoot rows stay on the pending list until the
whole block is laid out, since the extracted figure is about twice the
schematic one.

The bias line PB feeds both the amplifier's tail and the output source, so a
large swing of SENSE could move FB's current through it. A copy of the tt and
ff_hot decks in which the output source has its own diode and its own copy of
IBIAS moved vfp_mv from 0.619 to 0.621 mV and vfp_large_mv from 0.707 to
0.709 mV at tt, and by under 0.4 % at ff_hot. Later stand-alone runs of
copies of the pulse decks, with PB held at its operating point by a source,
cut vfp_mv by 8.3 to 9.3 % at every corner. The two runs disagree. This is not
resolved, and neither run is committed. During the rise of the 1 V pulse
PB moves by 0.1 mV and FB's current dips by 0.2 nA, which lifts SENSE rather
than lowering it. During the undershoot FB's current rises by g0 times the drop
of V_LP, with or without the separate bias, and V_LP drops by the charge that
fills node E, as (19) assumes. On those runs the path looked negligible, and
the circuit keeps its shared bias.

The undershoot model
--------------------

Kaolin predicts the undershoot, so that you can size C2, C1 and I_NL before
you simulate. Its first model followed Section II.B of "Stability of the
Baseline Holder in Readout Circuits for Radiation Detectors" closely. It took
t_dis from (16), the current of (11) or (18), the specification's C_E budget
of 2.4 fF and lambda of 2, and it put the recovery at H(0) g0 I_LP/C2. On the
earlier point it lay 1.6 to 5.7 times above the pulse bench for both
undershoots, and its recovery lay 0.91 to 5.0 times the bench's, in the
report of the run on the earlier netlist, sha256 fddabc43d1cd. This section
gives the cause of each gap, the run that isolates it, and the term that
replaced it.

The undershoot study
~~~~~~~~~~~~~~~~~~~~

``studies/undershoot.py`` isolates the terms. It runs ``signoff sim
signoff/blh.toml pulse --schematic`` for the decks, then at every corner runs
both pulses as the bench does, with 2 fF more from E to VSS, and with M1's
drain moved from E to V_S as the fault m0_shorted does, so that nothing limits
the discharge. The 20 mV pulse also runs with 2 fF from E to V_LP and with
2 fF from E to V_NL. The study runs ngspice through ``kaolin/ngspice.py``, one
thread a run, and writes the figures of each run into
``tests/cases/undershoot/CORNER.txt``, together with a copy of the sizes file
that it ran and an excerpt of V_AMP and V_NL after the 20 mV pulse at tt. Run
it with

.. code-block:: console

   $ .venv/bin/python studies/undershoot.py --jobs 2

It takes about 75 s with two jobs. Its undershoot without extra capacitance
equals the pulse bench's vfp_mv, 0.6248 mV at tt in both.
``tests/test_undershoot.py`` holds each term below to the study's cases. The
figures here are from the study at commit 08dd30a, on the present point.

The sequence of a discharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pulse at SENSE drives V_AMP down through the amplifier's output pole, and
V_AMP clips on the 1 V pulse at every corner and on the 20 mV pulse at
ss_cold and cold_bcs. V_NL follows V_AMP through the NL follower until
V_AMP falls faster than K = I_NL/C1, then falls at K while the follower is cut
off, and stops where V_AMP, times the follower's gain, comes back up to it.
While V_NL falls, M1's current grows as (11) says and fills node E. M0 leaves
triode as soon as E rises and then carries its saturated current, about twice
I_LP. E reaches V_LP within 0.04 to 0.7 mV at every corner and on both pulses,
so the limiter engages even on the 20 mV pulse. C2 loses the charge that fills
E and M0's excess current until V_NL stops falling. The feedback current then
steps by g0 times the drop of V_LP, and SENSE undershoots by H(0) times that
step. It returns as C2 charges again through M2, against M1's sub-threshold
current.

t_dis
~~~~~

(16) sets V_AMP to A_AMP V_P h(t), as if the amplifier had no pole. Its output
pole lies at (I_tail/2)/(n V_T A_AMP C_load), which the engine already uses
for the loop's lag, and its time constant is 1.1 to 2.2 us, longer than the
shaper's peaking time of 0.5 us. V_AMP in the study follows A_AMP V_P h(t)
through that pole to within 49 mV of its 0.5 V swing at tt over the first
8 us, while (16)'s V_AMP has already returned by 1.5 us. Kaolin now solves
(16) with h(t) through the pole in closed form (``amplified_response``), with
the NL follower's gain in the swing.

V_AMP cannot fall below V_X, the mirror load's source. On the 1 V pulse it
falls by 0.62, 0.43, 0.80 and 0.43 V at tt, ss_cold, ff_hot and cold_bcs,
within 3 % of V_AMP less V_X from the device tables. At ss_cold and cold_bcs
the 20 mV pulse reaches that floor too, 0.395 V of 0.417 V. Kaolin therefore
holds the amplifier's output at that floor while the pulse would drive it
further, and from the time the pulse lets it go it relaxes through its pole
(``clipped_discharge``). t_dis of the 1 V pulse then lies within 4 % of the
time at which V_NL is lowest at every corner, 2.5 to 3.3 us, where the
unclipped pole gave 5.3 to 7.9 us. For the 20 mV pulse K t_dis is 0.18 to 0.25
V, against 0.14 to 0.22 V of measured fall of V_NL. Kaolin's K lies 7 to 11 %
above the bench's slew, and V_NL follows V_AMP for a while before it slews,
which the model's ramp from the pulse's start leaves out. The 20 mV pulse's
t_dis lies 5 to 13 % short of the time at which V_NL is lowest.

The charge and C_E
~~~~~~~~~~~~~~~~~~

2 fF more from E to VSS takes 0.97 to 0.98 times 2 fF times V_LP0 - V_E0 from
C2 at every corner, which holds the charge of (17). 2 fF from E to V_NL takes
0.91 to 0.94 times 2 fF times the shift and V_NL's fall together, as a Miller
capacitance does. A capacitance from E to V_LP returns to V_LP what M1 puts
into it while E rises, and takes its charge from C2 only as E falls back
through M0 afterwards. With 2 fF there, E falls back so slowly that V_LP is
lowest 21 to 25 us after the pulse rather than 2.2 to 2.8 us, and by then C2
has lost 0.38 to 0.42 times what 2 fF to VSS takes, and SENSE undershoots
1.06 to 1.45 mV.

The schematic has no wiring on E. Kaolin therefore takes C_E from the device
tables, which now hold each device's gate-drain overlap, as M0's drain
capacitance, 0.44 to 0.45 fF, plus M1's gate-drain overlap of 0.054 to 0.058 fF
with the fall of V_NL added to the shift. It leaves M1's drain junction to its
own well out, 0.12 to 0.13 fF, since in the schematic E has not started to fall
back when V_LP is lowest. Wiring from E to V_LP in a layout would need the
slower case above, which Kaolin does not model. The charge that C2 loses is

::

   Q = (C_E + C_GD1 (1 + fall/shift)) (V_LP0 - V_E0) + (r - 1) I_LP t_dis

with r the limit ratio of M0, or lambda times the integral of (11) over V_NL's
fall where that is less, when the limiter does not engage. The last term is
M0's excess current over the discharge. The study's charge lies 1.05 to 1.19
times Q on both pulses, so Kaolin's undershoot lies on the low side, the
unsafe one for sizing. No run isolates the M0 term. After C_E (V_LP0 - V_E0)
the 20 mV pulse leaves 0.048 to 0.077 fC, where the term gives 0.038 to
0.050 fC, and the 1 V pulse takes 1.6 to 2.2 times more than the term adds
over the 20 mV pulse. The term stops at t_dis, while V_LP is lowest 0.08 to
0.30 us later, which explains less than half of that. The term is therefore an
estimate, and at cold_bcs a listed miss.

Lambda
~~~~~~

With the limiter, the undershoot is H(0) g0 times the drop of V_LP, 0.96 to
1.02 times it at every corner and on both pulses, so no lambda of 2 applies.
Without the limiter, the charge over the integral of (11) until V_NL's
measured fall ends is 2.3 to 2.7 for the 20 mV pulse and 1.5 to 1.9 for the
1 V pulse. The specification's lambda of 2, which Kaolin keeps for a discharge
that the limiter does not bound, lies inside that range, like the paper's 1.6.
This decides the question of the listed miss kaolin:engine:lambda for the
engine. What stays on the list is the loop model of Fig. 2 in
``kaolin/loopsim.py``, which gives 0.92.

Recovery
~~~~~~~~

(13) assumes that M1 is cut off while C2 recharges, so that V_LP climbs at
I_LP/C2. In the 4 us after the lowest SENSE, V_LP climbs at 0.13 to 0.24
times I_LP/C2 at every corner, so M1 still conducts. SENSE rises as
H(0) g0 (I_LP/C2)(1 - e^(-x V)) from M1's sub-threshold current, with
x = A_AMP G_NL/(n V_T) for M1. The time from V_fp
to the band is then

::

   t_return = ln((e^(x V_fp) - 1)/(e^(x V_band) - 1)) / (x H(0) g0 I_LP/C2)

which is the linear climb of (13) far above the band and one pole near it.
SENSE also stays low until the amplifier's memory of the pulse, V_P h(t)
through its pole, has fallen to V_fp. Kaolin adds that time, less the peaking
time, to t_return, and where V_fp lies inside the 0.5 mV band it takes the
shaper pulse's own tail. With the measured undershoot the formula gives 0.83
to 1.08 times the study's recovery for the bench's undershoot of 0.54 to
0.75 mV, and 0.94 to 0.98 times for 1.9 to 2.5 mV with 2 fF more on E. M1's
drain junction, which the formula leaves out, takes its charge from C2 during
the return and slows it.

The recovery is steep near the band. Between 0.55 and 0.75 mV it moves by
about 20 us per mV, and where the undershoot falls inside the band it drops
to the pulse's own tail of 1.2 us. A small error in vfp_mv therefore moves the
recovery's ratio far more than the undershoot's.

Kaolin against the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``kaolin`` prints Kaolin's prediction at each corner of the signoff
run with ``.venv/bin/python -m kaolin.corner cells/blh.sizes.json``. It
renders the netlist from the sizes file and refuses a ``$SIGNOFF_NETLIST``
that differs from it instance by instance, so that a prediction is never set
against another circuit. ``signoff/blh.ratios.toml`` gives each figure a
stretch row per corner for the prediction and for the bench, since a goal sees
only the worst value of a row over its corners, and a goal holds measured
over predicted within 0.67 and 1.5. From the run of ``signoff run
signoff/blh.toml`` at commit 08dd30a, at schematic level:

.. list-table:: Measured over predicted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - cold_bcs
   * - vfp_mv
     - 1.08
     - 1.04
     - 1.14
     - 1.05
   * - vfp_large_mv
     - 1.14
     - 1.10
     - 1.19
     - 1.12
   * - recovery_us
     - 1.31
     - 1.04
     - 1.34
     - 1.31
   * - pm_deg
     - 1.05
     - 1.04
     - 1.08
     - 1.04
   * - ugf_khz
     - 0.99
     - 0.95
     - 1.00
     - 0.95
   * - gain_uv_per_na
     - 1.01
     - 1.06
     - 1.01
     - 1.06
   * - nl_slew_v_per_us
     - 0.93
     - 0.90
     - 0.93
     - 0.90
   * - idd_ua
     - 0.99
     - 1.00
     - 0.99
     - 1.00

Every ratio lies inside 0.67 to 1.5, so every goal carries those bounds. The
undershoots lie 4 to 19 % above Kaolin's prediction, mostly from the charge,
and the recovery, which the undershoot's error steepens, 4 to 34 %.

A new design point
------------------

With the mended model, Kaolin's undershoot and recovery constraints no longer
bound the old point. On the model of commit 15bf0aa, ``make`` ran I_LP to the
bottom of its range, 1 pA, and g0 down to 0.55 uS, and the sizing refused the
point. There the output nMOS would be narrower than the 0.3 um that the kit
allows at V_LP = 0.7 V, and M1 would carry less current than the device
tables hold at ff_hot. At ff_hot M1 carries 22.8 pA and M2 19.2 pA in an
operating point of the earlier block, a stand-alone run that is not
committed, so about 3.5 pA of drain leakage reaches V_LP there. The
specification therefore starts g0 at 1.1 uS and I_LP at 20 pA, and it takes
the follower gains that the loop bench measures, 0.78 and 0.98, in place of
0.85 and 0.7. ``make`` then gives the present point.

.. list-table:: Earlier and present design point
   :header-rows: 1

   * - Quantity
     - Earlier, to commit 9211ee2
     - Present, from commit cc4c264
   * - C1 (pF)
     - 0.117
     - 0.100
   * - C2 (pF)
     - 1.98, two MIM units
     - 1.79, one MIM unit
   * - I_NL (nA)
     - 10
     - 10
   * - I_LP (pA)
     - 19.1
     - 20.0
   * - A_AMP, designed and realised at tt
     - 68.8 and 83.5
     - 59.3 and 83.5
   * - g0 (uS)
     - 1.84
     - 1.66
   * - area estimate of the engine (um2)
     - 5098
     - 4889
   * - LP stage layout, width times height (um2)
     - 4071
     - 4743
   * - supply current, engine (uA)
     - 0.62
     - 0.60

The table below gives each bench's worst figure over the four corners at
schematic level. The earlier point's figures come from a run of ``signoff
run signoff/blh.toml --only spec,goals`` on its netlist, sha256
fddabc43d1cd, at commit 9211ee2, and the present point's from the run at
commit 08dd30a. The present point meets every row that the earlier one met.

.. list-table:: Worst figure of each row
   :header-rows: 1

   * - Row
     - Earlier
     - Present
     - Limit
   * - leak_gain (mV/nA)
     - 0.0089
     - 0.0098
     - at most 5
   * - leak_gain_loop (uV/nA)
     - 8.86
     - 9.84
     - at most 20
   * - phase_margin (deg)
     - 77.05
     - 76.82
     - at least 60
   * - vfp_single (mV)
     - 0.755
     - 0.753
     - at most 5
   * - vfp_large (mV)
     - 0.901
     - 0.909
     - at most 5
   * - supply_current (uA)
     - 0.745
     - 0.712
     - at most 2
   * - offset_3sigma (mV)
     - 15.75
     - 15.67
     - within 20
   * - recovery (us, stretch)
     - 12.84
     - 12.68
     - at most 50
   * - nl_slew (V/us)
     - 0.093
     - 0.109
     - at most 0.176
   * - limit_ratio, least of 120 samples
     - 1.649
     - 1.649
     - at least 1.5
   * - limit_spread
     - 0.115
     - 0.115
     - at most 0.173
   * - lp_shift (V)
     - 0.247
     - 0.248
     - 0.2 to 0.4
   * - amp_balance (V)
     - 0.344
     - 0.348
     - within 0.5
   * - headroom_tail (V)
     - 0.641
     - 0.641
     - at least 0
   * - headroom_load (V)
     - 0.225
     - 0.227
     - at least 0
   * - headroom_m1 (V)
     - 0.047
     - 0.048
     - at least 0
   * - headroom_nl_sink (V)
     - 0.117
     - 0.117
     - at least 0
   * - startup (ms)
     - 0.470
     - 0.467
     - at most 1
   * - dc_point_sense (mV)
     - 4.2e-7
     - 1.5e-7
     - at most 0.1
   * - dc_point_nodes (mV)
     - 0.0115
     - 0.0116
     - at most 1
   * - pulse_peak
     - 1.0012
     - 1.0011
     - 0.98 to 1.02

The MIM area falls, but the LP stage's layout grows, since the script lays C2
out over its shield as an array as square as its units allow, and the one 34.5
um unit stands taller than the earlier row of two 25.6 um units. The smaller C1
raises K by 17 %, which still lies 38 % under its limit. The realised A_AMP is
the same, since the amplifier's lengths come in steps of 1, 2 and 4 um and both
designed gains round to the same pair.

The design point's own figures, which ``.venv/bin/python -m kaolin predict
build/design/blh.point.json`` prints and the optimiser sizes against, still lie
far from the benches. Its leakage gain at ff_hot, the bound that holds the
point, is 15.0 uV/nA against the bench's 9.70, 1.55 times, mostly because the
sizing realises A_AMP at 83.5 where the point asks for 59.3. Its undershoots of
2.05 to 2.84 mV and recoveries of 36 to 44 us take the specification's C_E
budget of 2.4 fF, which holds the wiring of the laid-out block, while Kaolin's
C_E of the schematic that the benches simulate is 0.5 fF. The design point
knows neither the amplifier's clip nor M1's overlap, which need the sized
devices, so its 1 V pulse holds V_NL low for 4.6 to 5.9 us, and the limiter's
row is judged against that. Its unity-gain frequency at ff_hot is 8.5 kHz
against 15.8 kHz. The ratio goals hold the sizes file's predictions, which take
the realised devices, and the design point's gaps stand on the pending list.

Pulse pairs
-----------

Section V.A of "Stability of the Baseline Holder in Readout Circuits for
Radiation Detectors" finds that two noise pulses close together can take C2
down much further than one, and (22) therefore sizes for a discharge of twice
t_dis. The pair bench, ``benches/pair.sp`` with ``benches/pair.py``, puts two
charges of 4.7 fC, each sized for a 20 mV peak, at the four spacings of its
Fig. 15.

The deck first runs one pulse from the operating point and measures, in its
control script, the block's own timing at that corner. t_p is the time from
the pulse start to the peak of SENSE. t_dis is the time to V_NL's lowest point,
where the amplifier's output comes back up to V_NL and the slew at K ends, as in
(16). T_rec is the recovery of the pulse bench, from the peak until SENSE stays
within 0.5 mV of its baseline. From these it sets the start of the second pulse,
rounded to 10 ns, and runs each pair from the operating point.

.. list-table:: Spacings of the pair bench
   :header-rows: 1

   * - Pair
     - Second pulse after the first
     - Case of Fig. 15
   * - close
     - t_p / 2
     - (a), the two form one pulse of 1.83 V_P
   * - successive
     - t_dis
     - (b), V_NL falls on for up to a second t_dis
   * - early
     - t_dis + (t_p + T_rec - t_dis) / 3
     - (c), inside the recovery
   * - late
     - t_dis + 2 (t_p + T_rec - t_dis) / 3
     - (d), inside the recovery

The close spacing puts the second pulse on the first one's rising edge. For
the shaper's response, h(t) + h(t - 1.5 tau_SH) peaks at 1.827 times one pulse
as a hand calculation, and the bench gives 36.518 over 19.991 mV, the same
ratio. The
recovery of Section II.B, with M1 cut off while C2 charges again, starts where
V_NL stops falling and ends with the recovery of SENSE, so the early and late
pairs split that interval into thirds. A spacing of t_p + T_rec / 3 would lie
before t_dis at ss_cold, where T_rec is only 4.3 us. ``pair.py`` measures the
single pulse again from its wave and fails unless the deck's timing and
spacings agree with it.

The table gives the pair bench at every corner, from ``signoff sim
signoff/blh.toml pair --schematic --corner C`` on the netlist of commit
d14ce94, the netlist of this point. Kaolin's figure is its undershoot for a
discharge of 2 t_dis, from ``cells/blh.sizes.json``. Each corner takes 54 to
57 s.

.. list-table:: Pair undershoots in mV
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - cold_bcs
   * - spacings close, successive, early, late (us)
     - 0.25, 2.46, 4.84, 7.22
     - 0.25, 2.20, 3.07, 3.93
     - 0.25, 2.46, 6.03, 9.61
     - 0.25, 2.04, 4.19, 6.33
   * - single pulse
     - 0.625
     - 0.536
     - 0.753
     - 0.653
   * - close
     - 0.656
     - 0.559
     - 0.831
     - 0.682
   * - successive
     - 0.826
     - 0.698
     - 1.018
     - 0.839
   * - early
     - 0.891
     - 0.722
     - 1.173
     - 0.933
   * - late, the worst (vfp_mv)
     - 1.005
     - 0.756
     - 1.306
     - 1.063
   * - Kaolin, 2 t_dis
     - 0.747
     - 0.666
     - 0.853
     - 0.802

With the limiter in place the successive pair undershoots only 1.29 to 1.35
times as far as one pulse. E comes within 0.22 to 0.67 mV of V_LP, so M0 holds
the charge, and V_LP falls only 1.34 to 1.39 times as far while V_NL falls 1.70
to 1.74 times as long. Kaolin's 2 t_dis predicts the successive pair within
1.05 to 1.19, and the ratio goals hold that pair. In a stand-alone run of a copy
of the tt deck with M1's drain on V_S, as the fault m0_shorted has it, the
single pulse gave 6.39 mV and the successive pair 28.85 mV, 4.5 times, which is
the paper's case (b).

The paper ranks the pairs inside the recovery below the successive pair. Here
they rank above it, and the late pair is the worst at every corner, 1.14 to
1.53 times Kaolin's 2 t_dis. With the limiter the charge of each pulse is held
near C_E times the shift, and a second pulse inside the recovery adds its own
undershoot to what is left of the first, while C2 is still low. So for this
block 2 t_dis is not the worst case that (22) takes it to be, and the gap stands
on the pending list as kaolin:engine:pair_worst. The four spacings need not hold
the worst spacing either. At tt a stand-alone run of a copy of the deck at 9.5
us gave 1.067 mV against the late pair's 1.005 mV. The worst pair still lies
3.8 to 6.6 times under the 5 mV of the stretch row vfp_pair.

Noise at the baseline
---------------------

The undershoots that you see on a channel come from noise, not from one clean
pulse. The noise bench, ``benches/noise.sp`` with ``benches/noise.py``, drives
the shaper input with a gaussian current from a trrandom source that draws a
new value every 20 ns, an eighth of tau_SH, and holds it. signoff's help says
that trrandom repeats and trnoise does not, and ``tests/test_noise.py`` runs a
short form of the deck twice with seed 1, which gives the same figures, log and
wave, and once with seed 2, which gives other figures.

The deck sizes the source itself. Before the transient it runs .noise at the
operating point with the loop closed, on a 1 kOhm bench resistor whose thermal
noise reaches FB by the same path as the trrandom current. It scales the
resistor's part of the integral at SENSE to 10 mV, and sets the source's sigma
from the one-sided density 2 sigma^2 t_s of a held sequence with step t_s. The
band runs from one over the record to 1/(2 t_s), 25 MHz. At tt the density is
4.121 pA/sqrt(Hz) and sigma 20.6 nA, and over the corners the density lies
between 4.08 and 4.12 pA/sqrt(Hz). The .noise run also gives the other sources
at SENSE at their own density. The shaper's resistors give 0.16 to 0.19 mV,
almost all from its 3.16 MOhm, and the block's own devices 0.99 to 1.05 mV,
most of it from the bias devices and the output pair. The transient holds none
of these, only the trrandom current.

The static case checks the source. A second copy of the shaper takes the same
current, with the BLH's operating current at FB in place of the BLH, so that
nothing moves but the noise. Its transient rms over the window, static_rms_mv,
is set against the integral of a second .noise run on that copy over the same
band, and the project row noise_static holds their ratio within 0.9 and 1.1.
At tt the transient gives 9.756 mV against 9.745 mV from .noise, a ratio of
1.0012, and H(0)^2 S times the shaper's noise bandwidth of 3/(32 tau_SH) gives
9.763 mV as a hand calculation. Every corner runs with seed 1 and the copy is
ideal, so the four corners show the same draw. Since the ratio scales with the
source, it cannot show a source sized wrongly, and the row noise_level below
holds the level at SENSE for that.

The figures are taken over a window that starts after 600 tau_SH, 100 us.
ic_sigma_pa is the standard deviation of M1's drain current, the paper's I_d,
read from its PSP instance, and ic_peak_na its peak less I_LP.
baseline_rms_mv is the rms of SENSE. undershoot_mv is the largest rise of the
second shaper's output less SENSE within 60 tau_SH. The copy has no loop, so
that difference holds the loop's removal of the noise below its unity-gain
frequency as well as the BLH's triangles. In runs of the bench at tt with
``--at target_rms=0.1m``, where nothing slews, the figure is 0.087 mV, 0.87 of
the rms, and with ``--at target_rms=1m`` it is 0.83 of the rms, while at 10 mV
it is 1.32 mV, 0.13 of the rms. The figure therefore mixes the linear loop and
the triangles in shares that it does not separate, and this stands on the
pending list as kaolin:bench:noise_undershoot. In stand-alone runs of copies
of the deck at tt, not committed, a moving average of SENSE alone gave the
same deepest dip with the BLH and without it. A 4 ms run at tt
checked M1's current against C2 dV_LP/dt, with C2 of 1.7909 pF from the
netlist and the kit's densities. Over the record the mean M1 current is 20.02
pA against 19.97 pA from M2, and in single events the two differ by the
displacement currents of M1's gate and drain, so the figure's scale and sign
hold.

The window is 3000 tau_SH. The length run was ``signoff sim signoff/blh.toml
noise --schematic --corner C`` against the same with ``--at
window_count=6000``, on the netlist of commit d14ce94. At 1500 tau_SH,
ic_sigma_pa moved 10.2 % on doubling at tt with seed 1, in a stand-alone run of
a copy of the deck, not committed.

.. list-table:: Noise bench, 3000 tau_SH against 6000
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - cold_bcs
   * - ic_sigma_pa, 3000 tau_SH
     - 47.51
     - 45.27
     - 54.21
     - 50.02
   * - ic_sigma_pa, 6000 tau_SH
     - 47.78
     - 46.21
     - 54.41
     - 51.01
   * - change on doubling
     - 0.6 %
     - 2.1 %
     - 0.4 %
     - 2.0 %
   * - ic_peak_na
     - 0.379
     - 0.369
     - 0.419
     - 0.436
   * - baseline_rms_mv
     - 9.86
     - 9.79
     - 9.85
     - 9.76
   * - undershoot_mv
     - 1.32
     - 1.28
     - 1.59
     - 1.48
   * - wall time, 3000 tau_SH
     - 59 s
     - 58 s
     - 59 s
     - 60 s

The stretch row ic_spread asks for at most 10 pA and the block gives 45 to 54
pA, so it is missed at every corner and stands on the pending list. It is
missed well before the noise makes anything slew. At tt the bench gives 1.53
pA with ``--at target_rms=0.1m`` and 16.8 pA with ``--at target_rms=1m``,
nearly in proportion, so the row would already fail at about 0.6 mV rms, where
M1's current follows V_NL linearly. At 10 mV rms, 0.8 V rms at the
amplifier's output, the larger excursions clip the amplifier and let V_NL fall
at K, M1's current rises as far as 19 times I_LP, the peak above, while E
charges, and the spread grows only 2.8 times for ten times the noise. The Table
II study below gives the figure on other blocks.

baseline_rms_mv reads 1.4 to 2.4 % under the 10 mV that the linear sizing aims
for. At 0.1 mV rms, where the loop is linear, it already reads 0.8 % low, so
the BLH's non-linearity explains only part of it. The project row noise_level
holds baseline_rms_mv within 9 and 11 mV, so that a source sized wrongly fails,
since the static ratio scales with the same source and cannot show it. SENSE
also sits 1.38 mV above the copy on average at tt, a shift that the noise
itself brings. The undershoot depends on the 60 tau_SH span, from 0.78 mV at
15 tau_SH to 2.14 mV at 240 tau_SH at tt, in stand-alone runs of copies of the
deck, not committed.

Table II on this block
----------------------

Table II of "Stability of the Baseline Holder in Readout Circuits for
Radiation Detectors" gives the spread and the peak of the discharge current
under transient noise for several A_AMP and I_NL, and with the current mirror.
The study ``.venv/bin/python studies/table2.py --jobs 3`` runs the noise bench
at tt on three blocks, each as sized and with M1's drain on V_S, as the fault
m0_shorted has it, so that nothing limits the discharge. Two blocks come from
copies of the default specification with A_AMP fixed at 40 and at 100, which
Kaolin designs and sizes. The third is the present block. Kaolin's own
amplifier lengths of 1 to 4 um realise no gain under about 72 at any corner,
so the study's sizing also offers the kit's shortest devices, 0.4 um for the
pair and 0.45 um for the load, and keeps the pair nearest the design gain as
Kaolin does. The block of 40 then realises 42.9 at tt, with a pair of 0.4 um,
and the block of 100 realises 101. The optimiser gives the block of 40 a g0 of
2.46 uS and a C2 of 2.65 pF, and the block of 100 1.10 uS and 3.37 pF, since
the leakage gain holds A_AMP g0.

Each record is 12000 tau_SH, 2 ms, since with M1's drain on V_S the spread
still moved by 42 % from 6000 to 12000 tau_SH in stand-alone runs of copies of
the deck at tt with seed 1, not committed, and each block runs with seeds
1 and 2. The study writes ``studies/table2.txt``, and the table gives its means
over the two seeds, with the peak as the greater of the two.

.. list-table:: Discharge current under 10 mV rms of noise, tt, two seeds of 2 ms
   :header-rows: 1

   * - Block
     - A_AMP realised
     - Limiter
     - sigma of I_d (pA)
     - peak of I_d (nA)
     - undershoot (mV)
   * - A_AMP 40
     - 42.9
     - yes
     - 51.8
     - 0.38
     - 1.67
   * - A_AMP 40
     - 42.9
     - M0 shorted
     - 287 (212 and 362)
     - 20.6
     - 33.6
   * - present
     - 83.5
     - yes
     - 48.3
     - 0.38
     - 1.34
   * - present
     - 83.5
     - M0 shorted
     - 263 (256 and 269)
     - 14.3
     - 24.4
   * - A_AMP 100
     - 101
     - yes
     - 47.4
     - 0.37
     - 0.70
   * - A_AMP 100
     - 101
     - M0 shorted
     - 539 (375 and 702)
     - 33.0
     - 20.2
   * - Table II, A_AMP 100, I_NL 100 nA
     - 100
     - none
     - 385
     - 156.5
     -
   * - Table II, A_AMP 40, I_NL 100 nA
     - 40
     - none
     - 102
     - 7.9
     -
   * - Table II, A_AMP 100, current mirror
     - 100
     - mirror
     - 138
     - 8.9
     -

The paper's first trend is that a lower A_AMP gives a smaller spread. Without
the limiter it holds between the two ends, 287 pA at 42.9 against 539 pA at
101, but the present block of 83.5 gives 263 pA, under the block of 42.9, and
the two seeds of the block of 40 lie 150 pA apart, so two seeds do not rank the
blocks of 40 and 83.5. The blocks also differ in g0, C2 and I_LP, and not in
A_AMP alone as in the paper. With the limiter the trend does not hold. The
spread is 51.8 pA at 42.9, 48.3 pA at 83.5 and 47.4 pA at 101, within 10 % of
each other and the wrong way round, since the limiter holds every discharge
near C_E times the shift whatever the gain, and the block of 40 has more I_LP.

The paper's second trend is that the current limit cuts the peak, with the
mirror and the source shift together. It holds here, and more strongly. The
limiter cuts the peak from 14 to 33 nA down to 0.37 to 0.38 nA, 38 to 89
times, and the spread 5.4 to 11.4 times. The paper's mirror cut its peak 18
times. undershoot_mv falls from 20 to 34 mV to 0.7 to 1.7 mV, though with the
limiter in place that figure holds the loop's linear response as well as the
triangles, as the noise bench's section says. The spread with the limiter,
47 to 52 pA, still lies above the 10 pA of ic_spread for every gain, so a lower
A_AMP would not meet that stretch row. The peak without the limiter at A_AMP
100 is 4.7 times under the paper's. This block's K is 0.1 V/us against the
paper's 0.2 V/us, which by (14) lowers the peak, while its I_LP of 20 pA
against 16.62 pA raises it. The paper's records also run 10 times 5 ms against
2 times 2 ms here, and the greatest of a record grows with its length.

Event rate
----------

At a high event rate the baseline shifts by (5), -2 V_dd tau_P R_t K_a /
A_AMP, where the paper gives no K_a. The rate bench, ``benches/rate.sp`` with
``benches/rate.py``, applies 40 charges of 47.15 fC, each sized for a 200 mV
peak, at 100 kHz from the operating point. The baseline of each pulse is SENSE
at its start, the level that it starts from. The shift is the mean baseline of
the last 10 pulses less the operating point, and the script fails unless that
mean lies within 0.02 mV of the mean of the 10 before. The count comes from
runs of 200 pulses, which give the same shift to five digits. At 30 pulses
cold_bcs does not settle, and at 35 it does.

.. list-table:: Baseline shift at 100 kHz
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - cold_bcs
   * - shift_mv, downward
     - 2.641
     - 2.115
     - 3.215
     - 2.565
   * - K_a from this corner
     - 0.667
     - 0.506
     - 0.811
     - 0.614
   * - Kaolin with K_a of tt (mV)
     - 2.641
     - 2.786
     - 2.644
     - 2.786
   * - bench over Kaolin
     - 1.00
     - 0.76
     - 1.22
     - 0.92

These come from ``signoff sim signoff/blh.toml rate --schematic --corner C`` on
the netlist of commit d14ce94, about 11 s a corner. K_a is fitted once at tt as
shift times A_AMP over 2 V_dd tau_P R_t, with the realised A_AMP of 83.52 and
tau_P of 3 tau_SH, and the specification records 0.667 with that run. Kaolin
then predicts the other corners from their supply and realised gain. The ratio
goals hold all four within 0.67 to 1.5. A second simulation at a 10 ns step,
a stand-alone run of a copy of the deck read by ngspice's meas and not
committed, gave -2.6397 mV at tt against the script's -2.6407 mV,
and H(0) g0 times V_LP's fall, 3.162 MOhm times 1.659 uS times 530.6 uV, gives
2.78 mV.

The shift does not arise as (5) says. Each 200 mV pulse clips the amplifier,
and V_NL falls at K for about 3 us, 277 mV at tt. While V_NL lies below its
resting level M1 discharges C2, held by M0, and M2 recharges it at I_LP. V_LP
therefore steps down from pulse to pulse, and the output stage draws less
current, until the lower baseline raises V_AMP and V_NL so far that only the
last part of each fall takes I_LP times the period from C2. The shift times
A_AMP follows V_NL's fall over the corners, from 152 mV for a fall of 205 mV
at ss_cold to 292 mV for 356 mV at ff_hot, and the supply does not enter. Nor
does the rate enter linearly. At tt the bench gives 0.59, 2.64
and 4.33 mV at 50, 100 and 200 kHz, against 1.32, 2.64 and 5.28 mV from (5)
with the fitted K_a, so a K_a fitted at 100 kHz holds at that rate only. This
stands on the pending list as kaolin:engine:rate_scaling, with the 50 kHz case
as a listed miss in ``tests/test_rate.py``. The baseline at the start of each
pulse is the top of a sawtooth, and SENSE dips a further 0.37 to 0.49 mV below
it 3.8 to 4.7 us after each pulse.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` with a ``[[fault]]`` entry in
``signoff/blh.toml``. Sign-off applies the patch to a copy of the project, runs
the fault's build step there, and runs the named row alone. The fault is caught
when that row fails. A fault that names a command instead of a row is caught
when the command fails and prints the fault's message.

.. list-table:: Faults
   :header-rows: 1

   * - Fault
     - Patch
     - Row that fails
     - Figure in the run at commit cc4c264
   * - leak_open_loop
     - holds FB of the BLH at 1.2 V in the leak bench, apart from the shaper
     - leak_gain_loop
     - 3162 uV/nA at every corner
   * - m0_shorted
     - moves M1's drain from E to V_S in the netlist template, so M0 carries
       nothing and no longer bounds the discharge of C2
     - vfp_large
     - 16.0 to 29.0 mV, worst at cold_bcs
   * - inl_tenfold
     - widens the NL sink tenfold in ``cells/blh.sizes.json`` and leaves C1
     - nl_slew
     - 0.91 to 1.10 V/us, worst at cold_bcs
   * - guard_ring_removed
     - leaves the ptap ring of the nMOS block and the ntap ring of M1 out of
       ``layout/lpstage.py``, and keeps M1's N-well
     - ``make check-rings``, with "lies in no closed ptap ring"
     - FAIL lines for the seven nMOS of the block and for M1, in
       ``signoff run signoff/blh.toml --only faults`` on commit 0ff2394 with
       the check added

Sign-off judges only the named row, but the fault runs print every figure of
their bench. Without the limiter the 20 mV pulse gives 5.1 to 8.7 mV, over
its 5 mV limit at every corner, so on the present point both pulses catch
m0_shorted. On the earlier point the 20 mV pulse gave 3.7 to 4.9 mV at tt,
ss_cold and ff_hot, and only the 1 V pulse caught it at every corner, as
finding 11 of the "Design review of the Kaolin plan" expected. inl_tenfold
raises K about 10 to 12 times, and lifts the 1 V pulse's undershoot to 4.8 to
5.1 mV, over its limit at ff_hot and cold_bcs only.

Without the limiter the 1 V pulse's return outlasts the 500 us window at
cold_bcs. ``benches/pulse.py`` therefore takes the large pulse's undershoot
once SENSE has come back up by half of it before the window ends, and asks no
settling of it, while the 20 mV pulse, whose recovery is a figure, must still
settle for 100 us.

The two circuit faults rebuild ``cells/blh.spice`` from the patched template or
sizes with ``python -m kaolin.netlist``. The layout script of the LP stage is
not patched by m0_shorted yet, since no bench simulates the extracted block
until the whole BLH is laid out, and this stands on the pending list.

Survivors of the fault draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the last review a random draw of six mutants of ``cells/blh.spice`` ran
against the project's rows and further benches, and two of them met every
row. Both stand on the pending list as kaolin:draw rows. The runs below are
``signoff sim`` at schematic level on copies of the present netlist of commit
d14ce94, with the mutant's line removed or its C2 made 24.4 um square by a
sed edit. No design was made weaker for them.

.. list-table:: Survivors of the draw
   :header-rows: 1

   * - Mutant
     - What it leaves out
     - Effect on the present point
     - Row that would catch it
   * - XC2B
     - the second unit of C2 of the earlier point
     - The present point has one unit, so the nearest mutant is C2 at half
       its area. The loop bench then gives 28.6 kHz at tt, twice the 15.0 kHz
       of the block, and a phase margin of 69 deg, over its 60 deg limit.
     - The ratio goal ratio_ugf_khz_tt holds the loop bench within 0.67 to 1.5
       of Kaolin's prediction from the sizes file, and a ratio of 1.91 fails
       it, once the kaolin bench reads the extracted block.
   * - XBRD
     - one of the four boost legs of N_R in the start-up circuit
     - The start-up bench's settle_ms moves from 0.341 to 0.344 ms at tt and
       from 0.467 to 0.491 ms at ss_cold, far under its 1 ms limit.
     - No figure of a bench, short of a window on settle_ms tighter than its
       spread over the corners. The legs add little to the start-up, so their
       count is a sizing question for the crossing study, which runs the
       start-up at its slowest crossing.

On the schematic today, the kaolin bench refuses any netlist that the sizes
file does not render, so the run of either mutant fails there, on that
refusal and not on a figure. A mutant of the layout will pass that bench once
it reads the extracted block. For a C2 unit left out of the layout, the
proposed row is the one that
already stands, ratio_ugf_khz at every corner, once the kaolin bench accepts
the extracted block. It eases nothing, since it bounds the loop's unity-gain
frequency about Kaolin's prediction on both sides rather than only the phase
margin from below.

Corners
-------

Sign-off runs every bench at the six corners of ``signoff/blh.toml``. Each
corner sets the kit's MOS process corner, the supply, the temperature and,
where it names them, the corners of the resistor and MIM capacitor models.
The limits file gives the first three, and the configuration adds cold_bcs
and the two crossings that the crossing study keeps, ff_cold and sf_hot. The
specification holds all six, so that Kaolin sizes to them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and MIM
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - ss_cold
     - ss
     - 3.0
     - -40
     - wcs
   * - ff_hot
     - ff
     - 3.6
     - 85
     - bcs
   * - cold_bcs
     - ss
     - 3.0
     - -40
     - bcs
   * - ff_cold
     - ff
     - 3.6
     - -40
     - typical
   * - sf_hot
     - sf
     - 3.0
     - 85
     - typical

ff_cold gives the largest supply current of the crossings and sf_hot the
largest leakage gain, both rows that the engine sizes to, so both are kept.

Crossings
~~~~~~~~~

The specification allows a supply of 3.0 to 3.6 V and a temperature of -40 to
85 C at every process and MIM corner of the kit, and the first four corners
hold only some of those crossings. The crossing study runs the op, loop, leak,
pulse, startup, dcpoint, pair, rate and noise benches once at thirteen
crossings, outside CI:

- ss at 3.0 V and -40 C, with bcs and with wcs passives, which are cold_bcs
  and ss_cold;
- ff at 3.0 V and 85 C, with bcs and with wcs passives;
- ff at 3.6 V and -40 C, with typical passives;
- sf and fs at 3.0 V and 3.6 V, at -40 C and at 85 C, with typical passives.

Run it from the project's root::

    .venv/bin/python studies/crossings.py --jobs 4

The script writes ``build/crossings/blh.toml``, the configuration with a
corner added for each crossing that it lacks. A crossing that is already a
corner, under any name, runs as that corner. It then runs each bench at each
crossing with ``signoff sim build/crossings/blh.toml BENCH --schematic
--corner C``, one run of one ngspice thread per worker, and writes the tables
below and ``studies/crossings.txt``. ``--crossings`` takes a subset of the
crossings, with commas between the names, and ``--no-run`` reads the runs in
``build/crossings/runs`` again and rewrites both outputs. The script exits with
status 1 when a run fails, when a crossing gives no value for a figure, or
when a DC point check fails or exceeds its limit, and it writes its outputs
first.

The worst value of each figure follows its limit in the configuration. It is
the greatest value for an upper limit, the least for a lower one, and the
value farthest from the centre where the figure has both. For a figure
without a limit the table gives the range.

The DC point check compares the SENSE of each bench's operating point with
SENSE at the end of the startup bench's 3 ms power-up from empty capacitors.
The op and leak benches give SENSE as REF plus their offset, the loop and
startup benches print it, the pulse bench's is the first sample of its 20 mV
run, and the dcpoint bench's is in its operating-point raw file. The check
allows 0.1 mV. The pair, rate and noise benches start from the same operating
point as the pulse bench and give figures only.

.. crossing table begins

.. The lines up to the end marker are generated by studies/crossings.py.

The tables below come from ``.venv/bin/python studies/crossings.py --jobs 7``
on the netlist of commit a085625, at schematic level. Each figure of the op
bench that a row samples is also given as its statistic over the mismatch
samples, and every other figure comes from one run. A figure that a crossing
did not give reads failed.

.. csv-table:: Crossings
   :header: "Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives", "Corner"

   "ss_cold", "ss", "3.0", "-40", "wcs", "ss_cold"
   "cold_bcs", "ss", "3.0", "-40", "bcs", "cold_bcs"
   "ff_30_85_bcs", "ff", "3.0", "85", "bcs", "ff_30_85_bcs"
   "ff_30_85_wcs", "ff", "3.0", "85", "wcs", "ff_30_85_wcs"
   "ff_36_m40", "ff", "3.6", "-40", "typical", "ff_cold"
   "sf_30_m40", "sf", "3.0", "-40", "typical", "sf_30_m40"
   "sf_30_85", "sf", "3.0", "85", "typical", "sf_hot"
   "sf_36_m40", "sf", "3.6", "-40", "typical", "sf_36_m40"
   "sf_36_85", "sf", "3.6", "85", "typical", "sf_36_85"
   "fs_30_m40", "fs", "3.0", "-40", "typical", "fs_30_m40"
   "fs_30_85", "fs", "3.0", "85", "typical", "fs_30_85"
   "fs_36_m40", "fs", "3.6", "-40", "typical", "fs_36_m40"
   "fs_36_85", "fs", "3.6", "85", "typical", "fs_36_85"

.. csv-table:: Figures at ss_cold to sf_30_85
   :header: "Figure", "Limit", "ss_cold", "cold_bcs", "ff_30_85_bcs", "ff_30_85_wcs", "ff_36_m40", "sf_30_m40", "sf_30_85"

   "``leak.gain_uv_per_na``", "at most 20", "9.614", "9.614", "9.503", "9.503", "8.516", "9.1", "10.11"
   "``loop.pm_deg``", "at least 60", "78.81", "76.81", "78.97", "80.66", "80.25", "79.86", "80.22"
   "``pulse.vfp_mv``", "at most 5", "0.5372", "0.6543", "0.6955", "0.5699", "0.6157", "0.6056", "0.6129"
   "``pulse.vfp_large_mv``", "at most 5", "0.6178", "0.7595", "0.8413", "0.6816", "0.7133", "0.7033", "0.7444"
   "``op.idd_ua``", "at most 2", "0.701", "0.701", "0.706", "0.706", "0.7237", "0.7031", "0.7038"
   "``op.offset_mv``", "-20 to 20", "4.34", "4.34", "-3.746", "-3.746", "1.305", "1.994", "-3.261"
   "``op.offset_mv``, 3sigma of 40 samples", "-20 to 20", "15.67", "15.67", "-12.24", "-12.24", "12.57", "13.15", "-11.82"
   "``op.v_amp``", "no limit", "1.046", "1.046", "1.181", "1.181", "1.063", "1.168", "1.289"
   "``op.v_nl``", "no limit", "0.317", "0.317", "0.598", "0.598", "0.4088", "0.4324", "0.6234"
   "``op.v_lp``", "no limit", "0.8018", "0.8018", "0.611", "0.611", "0.707", "0.7779", "0.6832"
   "``op.v_e``", "no limit", "0.5539", "0.5539", "0.2866", "0.2866", "0.4614", "0.5311", "0.3552"
   "``op.v_s``", "no limit", "0.5399", "0.5399", "0.2651", "0.2651", "0.4472", "0.5171", "0.3337"
   "``op.v_bal``", "no limit", "1.379", "1.379", "0.8257", "0.8257", "1.167", "1.326", "0.9847"
   "``op.amp_balance_v``", "-0.5 to 0.5", "-0.3334", "-0.3334", "0.3556", "0.3556", "-0.1037", "-0.1577", "0.3039"
   "``op.lp_shift_v``", "0.2 to 0.4", "0.2479", "0.2479", "0.3244", "0.3244", "0.2457", "0.2468", "0.328"
   "``op.hr_tail_v``", "at least 0", "0.6408", "0.6408", "0.827", "0.827", "1.186", "0.7113", "0.8038"
   "``op.hr_pair_v``", "at least 0", "0.9135", "0.9135", "0.5917", "0.5917", "0.9506", "0.7203", "0.5076"
   "``op.hr_load_v``", "at least 0", "0.2262", "0.2262", "0.6075", "0.6075", "0.3352", "0.3715", "0.6465"
   "``op.hr_nl_sink_v``", "at least 0", "0.1171", "0.1171", "0.398", "0.398", "0.2088", "0.2324", "0.4234"
   "``op.hr_m1_v``", "at least 0", "0.04787", "0.04787", "0.1244", "0.1244", "0.04565", "0.04677", "0.128"
   "``op.hr_m2_v``", "at least 0", "1.998", "1.998", "2.189", "2.189", "2.693", "2.022", "2.117"
   "``op.hr_out_n_v``", "at least 0", "1", "1", "1", "1", "1", "1", "1"
   "``op.hr_out_p_v``", "at least 0", "1.6", "1.6", "1.6", "1.6", "2.2", "1.6", "1.6"
   "``op.i_lp_pa``", "no limit", "19.68", "19.68", "20.61", "20.61", "15.09", "16.37", "21.37"
   "``op.i_limit_pa``", "no limit", "39.26", "39.26", "41.06", "41.06", "29.89", "32.65", "42.58"
   "``op.limit_ratio``", "at least 1.5", "1.995", "1.995", "1.993", "1.993", "1.981", "1.995", "1.993"
   "``op.limit_ratio_ln``", "no limit", "0.6905", "0.6905", "0.6895", "0.6895", "0.6835", "0.6906", "0.6895"
   "``op.limit_ratio``, worst of 40 samples", "at least 1.5", "1.649", "1.649", "1.766", "1.766", "1.634", "1.647", "1.767"
   "``op.limit_ratio_ln``, sigma of 40 samples", "at most 0.173", "0.1148", "0.1148", "0.07104", "0.07104", "0.1161", "0.1155", "0.07174"
   "``loop.sense_op_v``", "no limit", "1.004", "1.004", "0.9962", "0.9962", "1.001", "1.002", "0.9967"
   "``loop.sense2_op_v``", "no limit", "1.004", "1.004", "0.9962", "0.9962", "1.001", "1.002", "0.9967"
   "``loop.a_amp``", "no limit", "76.27", "76.27", "95.45", "95.45", "79.13", "78.78", "93.19"
   "``loop.nl_gain``", "no limit", "0.7806", "0.7806", "0.7926", "0.7926", "0.7964", "0.7904", "0.7869"
   "``loop.lp_gain``", "no limit", "0.985", "0.985", "0.9792", "0.9792", "0.9841", "0.985", "0.9826"
   "``loop.g0_us``", "no limit", "1.788", "1.788", "1.433", "1.433", "1.909", "1.806", "1.385"
   "``loop.h0_mohm``", "no limit", "3.162", "3.162", "3.162", "3.162", "3.162", "3.162", "3.162"
   "``loop.ugf_khz``", "no limit", "17.23", "20.94", "13.6", "11.18", "16.55", "16.75", "11.94"
   "``loop.gain_db``", "no limit", "50.41", "50.41", "50.52", "50.52", "51.46", "50.89", "49.98"
   "``loop.pm_check_deg``", "no limit", "78.81", "76.81", "78.97", "80.66", "80.25", "79.86", "80.22"
   "``loop.ugf_check_khz``", "no limit", "17.23", "20.94", "13.6", "11.18", "16.55", "16.75", "11.94"
   "``loop.gain_check_db``", "no limit", "50.41", "50.41", "50.52", "50.52", "51.46", "50.89", "49.98"
   "``leak.idd_ua``", "no limit", "0.701", "0.701", "0.706", "0.706", "0.7237", "0.7031", "0.7038"
   "``leak.offset_mv``", "no limit", "4.34", "4.34", "-3.746", "-3.746", "1.305", "1.994", "-3.261"
   "``leak.gain_mv_per_na``", "at most 5", "0.009614", "0.009614", "0.009503", "0.009503", "0.008516", "0.009099", "0.01011"
   "``pulse.pulse_start_us``", "no limit", "20", "20", "20", "20", "20", "20", "20"
   "``pulse.window_end_us``", "no limit", "520", "520", "520", "520", "520", "520", "520"
   "``pulse.shaper_peak_mv``", "no limit", "19.96", "19.96", "19.96", "19.96", "19.96", "19.96", "19.96"
   "``pulse.recovery_us``", "at most 50", "4.32", "7.98", "11.86", "7.68", "5.16", "5.34", "10.44"
   "``pulse.peak_mv``", "no limit", "19.98", "19.98", "19.98", "19.98", "19.99", "19.99", "19.98"
   "``pulse.peak_ratio``", "0.98 to 1.02", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001"
   "``pulse.peak_large_mv``", "no limit", "1001", "1001", "1001", "1001", "1001", "1001", "1001"
   "``pulse.nl_slew_v_per_us``", "at most 0.176", "0.07615", "0.09232", "0.1092", "0.08985", "0.08244", "0.08452", "0.0995"
   "``startup.sense_op_v``", "no limit", "1.004", "1.004", "0.9962", "0.9962", "1.001", "1.002", "0.9967"
   "``startup.settle_ms``", "at most 1", "0.4929", "0.4319", "0.2847", "0.2924", "0.5202", "0.4694", "0.291"
   "``startup.idd_peak_ua``", "no limit", "5.23", "5.218", "6.616", "6.641", "6.013", "4.934", "6.961"
   "``startup.idd_start_ua``", "at most 4", "1.482", "1.484", "1.6", "1.599", "2.75", "1.637", "1.476"
   "``startup.idd_start_us``", "no limit", "436.9", "356.5", "188.3", "232.9", "453.3", "403.3", "216.3"
   "``startup.start_charge_pc``", "no limit", "155.9", "132.6", "115.5", "135.8", "584.8", "185.9", "101.6"
   "``startup.err_end_mv``", "no limit", "3e-07", "2e-07", "4e-08", "1.2e-07", "1e-07", "0", "5e-08"
   "``dcpoint.sense_drift_mv``", "at most 0.1", "9.436e-08", "2.233e-09", "2.062e-07", "2.641e-07", "1.437e-07", "1.255e-07", "3.543e-09"
   "``dcpoint.node_drift_mv``", "at most 1", "2.597e-05", "2.264e-05", "3.334e-05", "3.347e-05", "3.573e-05", "5.143e-05", "4.724e-05"
   "``pair.pulse_start_us``", "no limit", "20", "20", "20", "20", "20", "20", "20"
   "``pair.window_us``", "no limit", "500", "500", "500", "500", "500", "500", "500"
   "``pair.deck_t_dis_us``", "no limit", "2.201", "2.041", "2.461", "2.681", "2.301", "2.341", "2.541"
   "``pair.deck_peak_us``", "no limit", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014"
   "``pair.deck_recovery_us``", "no limit", "4.32", "7.98", "11.84", "7.68", "5.16", "5.34", "10.44"
   "``pair.deck_close_us``", "no limit", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25"
   "``pair.deck_successive_us``", "no limit", "2.2", "2.04", "2.46", "2.68", "2.3", "2.34", "2.54"
   "``pair.deck_early_us``", "no limit", "3.07", "4.19", "5.75", "4.51", "3.42", "3.51", "5.34"
   "``pair.deck_late_us``", "no limit", "3.95", "6.33", "9.05", "6.35", "4.54", "4.67", "8.14"
   "``pair.vfp_mv``", "at most 5", "0.7588", "1.065", "1.161", "0.8533", "0.8375", "0.842", "1.004"
   "``pair.vfp_close_mv``", "no limit", "0.5604", "0.684", "0.7711", "0.6287", "0.644", "0.6339", "0.6843"
   "``pair.vfp_successive_mv``", "no limit", "0.6997", "0.8413", "0.9316", "0.7669", "0.8174", "0.8116", "0.8213"
   "``pair.vfp_early_mv``", "no limit", "0.7238", "0.9348", "1.008", "0.7911", "0.8075", "0.8059", "0.8812"
   "``pair.vfp_late_mv``", "no limit", "0.7588", "1.065", "1.161", "0.8533", "0.8375", "0.842", "1.004"
   "``pair.spacing_close_us``", "no limit", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25"
   "``pair.spacing_successive_us``", "no limit", "2.2", "2.04", "2.46", "2.68", "2.3", "2.34", "2.54"
   "``pair.spacing_early_us``", "no limit", "3.07", "4.19", "5.75", "4.51", "3.42", "3.51", "5.34"
   "``pair.spacing_late_us``", "no limit", "3.95", "6.33", "9.05", "6.35", "4.54", "4.67", "8.14"
   "``pair.t_dis_us``", "no limit", "2.201", "2.041", "2.461", "2.681", "2.301", "2.341", "2.541"
   "``pair.peak_time_us``", "no limit", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014"
   "``pair.recovery_single_us``", "no limit", "4.32", "7.98", "11.84", "7.68", "5.16", "5.34", "10.44"
   "``pair.vfp_single_mv``", "no limit", "0.5373", "0.6543", "0.6955", "0.5699", "0.6157", "0.6056", "0.6129"
   "``pair.worst_ratio``", "no limit", "1.412", "1.628", "1.67", "1.497", "1.36", "1.39", "1.639"
   "``pair.successive_ratio``", "no limit", "1.302", "1.286", "1.339", "1.346", "1.327", "1.34", "1.34"
   "``pair.fall_successive_us``", "no limit", "3.761", "3.461", "4.281", "4.661", "3.961", "4.041", "4.441"
   "``pair.fall_ratio``", "no limit", "1.709", "1.696", "1.739", "1.738", "1.721", "1.726", "1.748"
   "``pair.lp_drop_ratio``", "no limit", "1.34", "1.338", "1.372", "1.365", "1.385", "1.403", "1.366"
   "``pair.e_gap_mv``", "no limit", "0.3757", "0.216", "0.6342", "1.01", "0.1592", "0.1324", "0.8385"
   "``rate.pulse_start_us``", "no limit", "20", "20", "20", "20", "20", "20", "20"
   "``rate.period_us``", "no limit", "10", "10", "10", "10", "10", "10", "10"
   "``rate.pulse_count``", "no limit", "40", "40", "40", "40", "40", "40", "40"
   "``rate.window_end_us``", "no limit", "420", "420", "420", "420", "420", "420", "420"
   "``rate.shaper_peak_mv``", "no limit", "200.3", "200.3", "200.3", "200.3", "200.3", "200.3", "200.3"
   "``rate.first_peak_v``", "no limit", "1.205", "1.205", "1.197", "1.197", "1.202", "1.202", "1.197"
   "``rate.shift_mv``", "at most 10", "2.114", "2.564", "3.294", "2.805", "2.393", "2.547", "3.158"
   "``rate.shift_signed_mv``", "no limit", "-2.114", "-2.564", "-3.294", "-2.805", "-2.393", "-2.547", "-3.158"
   "``rate.settle_mv``", "no limit", "3.1e-07", "4.94e-06", "1.36e-07", "2.088e-06", "1.411e-06", "1.364e-06", "1.2e-06"
   "``rate.pulses``", "no limit", "40", "40", "40", "40", "40", "40", "40"
   "``rate.settle_block``", "no limit", "10", "10", "10", "10", "10", "10", "10"
   "``rate.peak_mv``", "no limit", "200.4", "200.4", "200.4", "200.4", "200.4", "200.4", "200.4"
   "``noise.tau_sh_ns``", "no limit", "167", "167", "167", "167", "167", "167", "167"
   "``noise.noise_step_ns``", "no limit", "20", "20", "20", "20", "20", "20", "20"
   "``noise.window_start_us``", "no limit", "100.2", "100.2", "100.2", "100.2", "100.2", "100.2", "100.2"
   "``noise.window_end_us``", "no limit", "601.2", "601.2", "601.2", "601.2", "601.2", "601.2", "601.2"
   "``noise.held_current_pa``", "no limit", "1372", "1372", "-1185", "-1185", "412.6", "630.6", "-1031"
   "``noise.i_lp_pa``", "no limit", "19.68", "19.68", "20.59", "20.59", "15.09", "16.37", "21.36"
   "``noise.band_low_khz``", "no limit", "1.996", "1.996", "1.996", "1.996", "1.996", "1.996", "1.996"
   "``noise.band_high_mhz``", "no limit", "25", "25", "25", "25", "25", "25", "25"
   "``noise.noise_density_pa``", "no limit", "4.105", "4.084", "4.13", "4.144", "4.108", "4.108", "4.14"
   "``noise.noise_sigma_na``", "no limit", "20.52", "20.42", "20.65", "20.72", "20.54", "20.54", "20.7"
   "``noise.sense_noise_mv``", "no limit", "10", "10", "10", "10", "10", "10", "10"
   "``noise.held_noise_mv``", "no limit", "9.707", "9.656", "9.765", "9.798", "9.715", "9.715", "9.789"
   "``noise.shaper_noise_mv``", "no limit", "0.1555", "0.1564", "0.1916", "0.191", "0.1554", "0.1554", "0.1912"
   "``noise.block_noise_mv``", "no limit", "1.007", "1.012", "1.06", "1.057", "1.034", "1.011", "1.051"
   "``noise.ic_sigma_pa``", "at most 10", "45.26", "50", "49.88", "46.23", "40.91", "43.89", "49.43"
   "``noise.ic_peak_na``", "no limit", "0.3685", "0.4343", "0.4018", "0.3381", "0.3647", "0.3826", "0.3823"
   "``noise.baseline_rms_mv``", "9 to 11", "9.793", "9.755", "9.869", "9.893", "9.809", "9.815", "9.884"
   "``noise.undershoot_mv``", "no limit", "1.289", "1.491", "1.451", "1.246", "1.381", "1.329", "1.267"
   "``noise.static_rms_mv``", "no limit", "9.718", "9.668", "9.777", "9.81", "9.726", "9.726", "9.8"
   "``noise.static_ratio``", "0.9 to 1.1", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001"

.. csv-table:: Figures at sf_36_m40 to fs_36_85, and the worst of every crossing
   :header: "Figure", "Limit", "sf_36_m40", "sf_36_85", "fs_30_m40", "fs_30_85", "fs_36_m40", "fs_36_85", "Worst"

   "``leak.gain_uv_per_na``", "at most 20", "9.058", "9.975", "9.053", "9.997", "9.016", "9.858", "10.11 at sf_30_85"
   "``loop.pm_deg``", "at least 60", "79.75", "79.59", "78.33", "78.97", "78.24", "78.69", "76.81 at cold_bcs"
   "``pulse.vfp_mv``", "at most 5", "0.6191", "0.6291", "0.583", "0.62", "0.5967", "0.6335", "0.6955 at ff_30_85_bcs"
   "``pulse.vfp_large_mv``", "at most 5", "0.7201", "0.7618", "0.6718", "0.7185", "0.6887", "0.7329", "0.8413 at ff_30_85_bcs"
   "``op.idd_ua``", "at most 2", "0.7196", "0.7164", "0.7043", "0.7043", "0.7206", "0.7165", "0.7237 at ff_36_m40"
   "``op.offset_mv``", "-20 to 20", "2.024", "-3.225", "3.558", "-1.973", "3.608", "-1.956", "4.34 at ss_cold"
   "``op.offset_mv``, 3sigma of 40 samples", "-20 to 20", "13.31", "-11.79", "14.86", "-10.64", "15.04", "-10.63", "15.67 at ss_cold"
   "``op.v_amp``", "no limit", "1.17", "1.288", "0.9415", "1.061", "0.9428", "1.062", "0.9415 at fs_30_m40 to 1.289 at sf_30_85"
   "``op.v_nl``", "no limit", "0.4339", "0.6231", "0.2922", "0.4837", "0.2937", "0.4845", "0.2922 at fs_30_m40 to 0.6234 at sf_30_85"
   "``op.v_lp``", "no limit", "0.7801", "0.6853", "0.7297", "0.6356", "0.7318", "0.6377", "0.611 at ff_30_85_bcs to 0.8018 at ss_cold"
   "``op.v_e``", "no limit", "0.5317", "0.3564", "0.4844", "0.3096", "0.485", "0.3105", "0.2866 at ff_30_85_bcs to 0.5539 at ss_cold"
   "``op.v_s``", "no limit", "0.5177", "0.3347", "0.4704", "0.2882", "0.4709", "0.2891", "0.2651 at ff_30_85_bcs to 0.5399 at ss_cold"
   "``op.v_bal``", "no limit", "1.328", "0.9867", "1.22", "0.8798", "1.222", "0.8817", "0.8257 at ff_30_85_bcs to 1.379 at ss_cold"
   "``op.amp_balance_v``", "-0.5 to 0.5", "-0.1581", "0.3008", "-0.2783", "0.1815", "-0.2787", "0.18", "0.3556 at ff_30_85_bcs"
   "``op.lp_shift_v``", "0.2 to 0.4", "0.2483", "0.329", "0.2453", "0.326", "0.2469", "0.3272", "0.2453 at fs_30_m40"
   "``op.hr_tail_v``", "at least 0", "1.16", "1.249", "0.6639", "0.7573", "1.108", "1.198", "0.6408 at ss_cold"
   "``op.hr_pair_v``", "at least 0", "0.8703", "0.6632", "0.9945", "0.7814", "1.15", "0.9404", "0.5076 at sf_30_85"
   "``op.hr_load_v``", "at least 0", "0.372", "0.6445", "0.1908", "0.4644", "0.1913", "0.464", "0.1908 at fs_30_m40"
   "``op.hr_nl_sink_v``", "at least 0", "0.2339", "0.4231", "0.09223", "0.2837", "0.09372", "0.2845", "0.09223 at fs_30_m40"
   "``op.hr_m1_v``", "at least 0", "0.04834", "0.129", "0.04532", "0.126", "0.04686", "0.1272", "0.04532 at fs_30_m40"
   "``op.hr_m2_v``", "at least 0", "2.62", "2.715", "2.07", "2.164", "2.668", "2.762", "1.998 at ss_cold"
   "``op.hr_out_n_v``", "at least 0", "1", "1", "1", "1", "1", "1", "1 at ss_cold"
   "``op.hr_out_p_v``", "at least 0", "2.2", "2.2", "1.6", "1.6", "2.2", "2.2", "1.6 at ss_cold"
   "``op.i_lp_pa``", "no limit", "16.75", "22.5", "17.89", "22.62", "18.27", "23.18", "15.09 at ff_36_m40 to 23.18 at fs_36_85"
   "``op.i_limit_pa``", "no limit", "33.39", "44.57", "35.7", "45.2", "36.46", "46.31", "29.89 at ff_36_m40 to 46.31 at fs_36_85"
   "``op.limit_ratio``", "at least 1.5", "1.993", "1.981", "1.996", "1.998", "1.995", "1.998", "1.981 at sf_36_85"
   "``op.limit_ratio_ln``", "no limit", "0.6898", "0.6835", "0.691", "0.6923", "0.6908", "0.6919", "0.6835 at sf_36_85 to 0.6923 at fs_30_85"
   "``op.limit_ratio``, worst of 40 samples", "at least 1.5", "1.646", "1.758", "1.646", "1.772", "1.646", "1.771", "1.634 at ff_36_m40"
   "``op.limit_ratio_ln``, sigma of 40 samples", "at most 0.173", "0.1155", "0.0712", "0.1155", "0.07179", "0.1155", "0.07173", "0.1161 at ff_36_m40"
   "``loop.sense_op_v``", "no limit", "1.002", "0.9968", "1.004", "0.998", "1.004", "0.998", "0.9962 at ff_30_85_bcs to 1.004 at ss_cold"
   "``loop.sense2_op_v``", "no limit", "1.002", "0.9968", "1.004", "0.998", "1.004", "0.998", "0.9962 at ff_30_85_bcs to 1.004 at ss_cold"
   "``loop.a_amp``", "no limit", "77.78", "93.41", "77.53", "92.41", "76.53", "92.48", "76.27 at ss_cold to 95.45 at ff_30_85_bcs"
   "``loop.nl_gain``", "no limit", "0.7906", "0.787", "0.7862", "0.7827", "0.7864", "0.7829", "0.7806 at ss_cold to 0.7964 at ff_36_m40"
   "``loop.lp_gain``", "no limit", "0.9849", "0.9798", "0.985", "0.9836", "0.985", "0.9833", "0.9792 at ff_30_85_bcs to 0.985 at sf_30_m40"
   "``loop.g0_us``", "no limit", "1.837", "1.403", "1.855", "1.418", "1.886", "1.437", "1.385 at sf_30_85 to 1.909 at ff_36_m40"
   "``loop.h0_mohm``", "no limit", "3.162", "3.162", "3.162", "3.162", "3.162", "3.162", "3.162 at every crossing"
   "``loop.ugf_khz``", "no limit", "17.23", "12.77", "18.29", "12.76", "18.77", "13.26", "11.18 at ff_30_85_wcs to 20.94 at cold_bcs"
   "``loop.gain_db``", "no limit", "50.93", "50.09", "50.94", "50.08", "50.97", "50.2", "49.98 at sf_30_85 to 51.46 at ff_36_m40"
   "``loop.pm_check_deg``", "no limit", "79.75", "79.59", "78.33", "78.97", "78.24", "78.69", "76.81 at cold_bcs to 80.66 at ff_30_85_wcs"
   "``loop.ugf_check_khz``", "no limit", "17.23", "12.77", "18.29", "12.76", "18.77", "13.26", "11.18 at ff_30_85_wcs to 20.94 at cold_bcs"
   "``loop.gain_check_db``", "no limit", "50.93", "50.09", "50.94", "50.08", "50.97", "50.2", "49.98 at sf_30_85 to 51.46 at ff_36_m40"
   "``leak.idd_ua``", "no limit", "0.7196", "0.7164", "0.7043", "0.7043", "0.7206", "0.7165", "0.701 at ss_cold to 0.7237 at ff_36_m40"
   "``leak.offset_mv``", "no limit", "2.024", "-3.225", "3.558", "-1.973", "3.608", "-1.956", "-3.746 at ff_30_85_bcs to 4.34 at ss_cold"
   "``leak.gain_mv_per_na``", "at most 5", "0.009058", "0.009975", "0.009054", "0.009997", "0.009016", "0.009858", "0.01011 at sf_30_85"
   "``pulse.pulse_start_us``", "no limit", "20", "20", "20", "20", "20", "20", "20 at every crossing"
   "``pulse.window_end_us``", "no limit", "520", "520", "520", "520", "520", "520", "520 at every crossing"
   "``pulse.shaper_peak_mv``", "no limit", "19.96", "19.96", "19.96", "19.96", "19.96", "19.96", "19.96 at every crossing"
   "``pulse.recovery_us``", "at most 50", "5.62", "10.7", "5.46", "11.44", "5.84", "11.5", "11.86 at ff_30_85_bcs"
   "``pulse.peak_mv``", "no limit", "19.99", "19.98", "19.99", "19.98", "19.99", "19.98", "19.98 at fs_30_85 to 19.99 at ff_36_m40"
   "``pulse.peak_ratio``", "0.98 to 1.02", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001 at ff_36_m40"
   "``pulse.peak_large_mv``", "no limit", "1001", "1001", "1001", "1001", "1001", "1001", "1001 at every crossing"
   "``pulse.nl_slew_v_per_us``", "at most 0.176", "0.08455", "0.0995", "0.08139", "0.09813", "0.08143", "0.09814", "0.1092 at ff_30_85_bcs"
   "``startup.sense_op_v``", "no limit", "1.002", "0.9968", "1.004", "0.998", "1.004", "0.998", "0.9962 at ff_30_85_bcs to 1.004 at ss_cold"
   "``startup.settle_ms``", "at most 1", "0.514", "0.3283", "0.4594", "0.278", "0.5148", "0.3151", "0.5202 at ff_36_m40"
   "``startup.idd_peak_ua``", "no limit", "6.125", "9.11", "5.115", "6.59", "6.237", "8.805", "4.934 at sf_30_m40 to 9.11 at sf_36_85"
   "``startup.idd_start_ua``", "at most 4", "2.495", "2.065", "1.63", "1.474", "2.482", "2.054", "2.75 at ff_36_m40"
   "``startup.idd_start_us``", "no limit", "451.8", "244.1", "397.4", "208.4", "446.8", "236", "188.3 at ff_30_85_bcs to 453.3 at ff_36_m40"
   "``startup.start_charge_pc``", "no limit", "468.1", "225.7", "189.3", "102.2", "478.8", "227.4", "101.6 at sf_30_85 to 584.8 at ff_36_m40"
   "``startup.err_end_mv``", "no limit", "1e-07", "4e-08", "2e-07", "1.4e-07", "0", "0", "0 at sf_30_m40 to 3e-07 at ss_cold"
   "``dcpoint.sense_drift_mv``", "at most 0.1", "3.146e-07", "9.492e-08", "4.783e-07", "1.742e-07", "3.745e-07", "2.539e-07", "4.783e-07 at fs_30_m40"
   "``dcpoint.node_drift_mv``", "at most 1", "2.241e-05", "5.883e-05", "3.884e-05", "2.505e-05", "1.995e-05", "6.365e-06", "5.883e-05 at sf_36_85"
   "``pair.pulse_start_us``", "no limit", "20", "20", "20", "20", "20", "20", "20 at every crossing"
   "``pair.window_us``", "no limit", "500", "500", "500", "500", "500", "500", "500 at every crossing"
   "``pair.deck_t_dis_us``", "no limit", "2.321", "2.541", "2.081", "2.521", "2.061", "2.501", "2.041 at cold_bcs to 2.681 at ff_30_85_wcs"
   "``pair.deck_peak_us``", "no limit", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014 at every crossing"
   "``pair.deck_recovery_us``", "no limit", "5.62", "10.7", "5.44", "11.44", "5.84", "11.5", "4.32 at ss_cold to 11.84 at ff_30_85_bcs"
   "``pair.deck_close_us``", "no limit", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25 at every crossing"
   "``pair.deck_successive_us``", "no limit", "2.32", "2.54", "2.08", "2.52", "2.06", "2.5", "2.04 at cold_bcs to 2.68 at ff_30_85_wcs"
   "``pair.deck_early_us``", "no limit", "3.59", "5.43", "3.37", "5.66", "3.49", "5.67", "3.07 at ss_cold to 5.75 at ff_30_85_bcs"
   "``pair.deck_late_us``", "no limit", "4.85", "8.31", "4.65", "8.8", "4.91", "8.83", "3.95 at ss_cold to 9.05 at ff_30_85_bcs"
   "``pair.vfp_mv``", "at most 5", "0.8714", "1.048", "0.846", "1.075", "0.8831", "1.102", "1.161 at ff_30_85_bcs"
   "``pair.vfp_close_mv``", "no limit", "0.6483", "0.6997", "0.6083", "0.6614", "0.623", "0.6741", "0.5604 at ss_cold to 0.7711 at ff_30_85_bcs"
   "``pair.vfp_successive_mv``", "no limit", "0.8295", "0.8445", "0.7474", "0.8167", "0.7654", "0.8344", "0.6997 at ss_cold to 0.9316 at ff_30_85_bcs"
   "``pair.vfp_early_mv``", "no limit", "0.8266", "0.9143", "0.7868", "0.9261", "0.8124", "0.9508", "0.7238 at ss_cold to 1.008 at ff_30_85_bcs"
   "``pair.vfp_late_mv``", "no limit", "0.8714", "1.048", "0.846", "1.075", "0.8831", "1.102", "0.7588 at ss_cold to 1.161 at ff_30_85_bcs"
   "``pair.spacing_close_us``", "no limit", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25", "0.25 at every crossing"
   "``pair.spacing_successive_us``", "no limit", "2.32", "2.54", "2.08", "2.52", "2.06", "2.5", "2.04 at cold_bcs to 2.68 at ff_30_85_wcs"
   "``pair.spacing_early_us``", "no limit", "3.59", "5.43", "3.37", "5.66", "3.49", "5.67", "3.07 at ss_cold to 5.75 at ff_30_85_bcs"
   "``pair.spacing_late_us``", "no limit", "4.85", "8.31", "4.65", "8.8", "4.91", "8.83", "3.95 at ss_cold to 9.05 at ff_30_85_bcs"
   "``pair.t_dis_us``", "no limit", "2.321", "2.541", "2.081", "2.521", "2.061", "2.501", "2.041 at cold_bcs to 2.681 at ff_30_85_wcs"
   "``pair.peak_time_us``", "no limit", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014", "0.5014 at every crossing"
   "``pair.recovery_single_us``", "no limit", "5.62", "10.7", "5.44", "11.44", "5.84", "11.5", "4.32 at ss_cold to 11.84 at ff_30_85_bcs"
   "``pair.vfp_single_mv``", "no limit", "0.619", "0.6291", "0.583", "0.62", "0.5967", "0.6335", "0.5373 at ss_cold to 0.6955 at ff_30_85_bcs"
   "``pair.worst_ratio``", "no limit", "1.408", "1.666", "1.451", "1.733", "1.48", "1.74", "1.36 at ff_36_m40 to 1.74 at fs_36_85"
   "``pair.successive_ratio``", "no limit", "1.34", "1.343", "1.282", "1.317", "1.283", "1.317", "1.282 at fs_30_m40 to 1.346 at ff_30_85_wcs"
   "``pair.fall_successive_us``", "no limit", "4.021", "4.441", "3.521", "4.301", "3.501", "4.261", "3.461 at cold_bcs to 4.661 at ff_30_85_wcs"
   "``pair.fall_ratio``", "no limit", "1.732", "1.748", "1.692", "1.706", "1.699", "1.704", "1.692 at fs_30_m40 to 1.748 at sf_30_85"
   "``pair.lp_drop_ratio``", "no limit", "1.402", "1.369", "1.317", "1.337", "1.318", "1.337", "1.317 at fs_30_m40 to 1.403 at sf_30_m40"
   "``pair.e_gap_mv``", "no limit", "0.139", "0.826", "0.3587", "0.9924", "0.3687", "0.9883", "0.1324 at sf_30_m40 to 1.01 at ff_30_85_wcs"
   "``rate.pulse_start_us``", "no limit", "20", "20", "20", "20", "20", "20", "20 at every crossing"
   "``rate.period_us``", "no limit", "10", "10", "10", "10", "10", "10", "10 at every crossing"
   "``rate.pulse_count``", "no limit", "40", "40", "40", "40", "40", "40", "40 at every crossing"
   "``rate.window_end_us``", "no limit", "420", "420", "420", "420", "420", "420", "420 at every crossing"
   "``rate.shaper_peak_mv``", "no limit", "200.3", "200.3", "200.3", "200.3", "200.3", "200.3", "200.3 at every crossing"
   "``rate.first_peak_v``", "no limit", "1.202", "1.197", "1.204", "1.198", "1.204", "1.198", "1.197 at ff_30_85_bcs to 1.205 at ss_cold"
   "``rate.shift_mv``", "at most 10", "2.538", "3.091", "2.159", "2.83", "2.154", "2.779", "3.294 at ff_30_85_bcs"
   "``rate.shift_signed_mv``", "no limit", "-2.538", "-3.091", "-2.159", "-2.83", "-2.154", "-2.779", "-3.294 at ff_30_85_bcs to -2.114 at ss_cold"
   "``rate.settle_mv``", "no limit", "4.082e-06", "1.047e-06", "8.4e-07", "3.37e-07", "5e-08", "5.72e-07", "5e-08 at fs_36_m40 to 4.94e-06 at cold_bcs"
   "``rate.pulses``", "no limit", "40", "40", "40", "40", "40", "40", "40 at every crossing"
   "``rate.settle_block``", "no limit", "10", "10", "10", "10", "10", "10", "10 at every crossing"
   "``rate.peak_mv``", "no limit", "200.4", "200.4", "200.4", "200.4", "200.4", "200.4", "200.4 at every crossing"
   "``noise.tau_sh_ns``", "no limit", "167", "167", "167", "167", "167", "167", "167 at every crossing"
   "``noise.noise_step_ns``", "no limit", "20", "20", "20", "20", "20", "20", "20 at every crossing"
   "``noise.window_start_us``", "no limit", "100.2", "100.2", "100.2", "100.2", "100.2", "100.2", "100.2 at every crossing"
   "``noise.window_end_us``", "no limit", "601.2", "601.2", "601.2", "601.2", "601.2", "601.2", "601.2 at every crossing"
   "``noise.held_current_pa``", "no limit", "640.1", "-1020", "1125", "-623.9", "1141", "-618.4", "-1185 at ff_30_85_bcs to 1372 at ss_cold"
   "``noise.i_lp_pa``", "no limit", "16.75", "22.49", "17.89", "22.61", "18.27", "23.17", "15.09 at ff_36_m40 to 23.17 at fs_36_85"
   "``noise.band_low_khz``", "no limit", "1.996", "1.996", "1.996", "1.996", "1.996", "1.996", "1.996 at every crossing"
   "``noise.band_high_mhz``", "no limit", "25", "25", "25", "25", "25", "25", "25 at every crossing"
   "``noise.noise_density_pa``", "no limit", "4.105", "4.134", "4.098", "4.135", "4.095", "4.131", "4.084 at cold_bcs to 4.144 at ff_30_85_wcs"
   "``noise.noise_sigma_na``", "no limit", "20.52", "20.67", "20.49", "20.67", "20.48", "20.66", "20.42 at cold_bcs to 20.72 at ff_30_85_wcs"
   "``noise.sense_noise_mv``", "no limit", "10", "10", "10", "10", "10", "10", "10 at every crossing"
   "``noise.held_noise_mv``", "no limit", "9.707", "9.776", "9.691", "9.777", "9.683", "9.768", "9.656 at cold_bcs to 9.798 at ff_30_85_wcs"
   "``noise.shaper_noise_mv``", "no limit", "0.1555", "0.1914", "0.1558", "0.1914", "0.1559", "0.1916", "0.1554 at ff_36_m40 to 0.1916 at ff_30_85_bcs"
   "``noise.block_noise_mv``", "no limit", "1.027", "1.065", "1.015", "1.055", "1.032", "1.068", "1.007 at ss_cold to 1.068 at fs_36_85"
   "``noise.ic_sigma_pa``", "at most 10", "44.2", "51.25", "44.27", "50.69", "45.19", "50.59", "51.25 at sf_36_85"
   "``noise.ic_peak_na``", "no limit", "0.3856", "0.3869", "0.374", "0.3805", "0.3804", "0.3826", "0.3381 at ff_30_85_wcs to 0.4343 at cold_bcs"
   "``noise.baseline_rms_mv``", "9 to 11", "9.804", "9.88", "9.78", "9.883", "9.772", "9.879", "9.755 at cold_bcs"
   "``noise.undershoot_mv``", "no limit", "1.381", "1.313", "1.36", "1.27", "1.399", "1.312", "1.246 at ff_30_85_wcs to 1.491 at cold_bcs"
   "``noise.static_rms_mv``", "no limit", "9.718", "9.787", "9.703", "9.788", "9.695", "9.78", "9.668 at cold_bcs to 9.81 at ff_30_85_wcs"
   "``noise.static_ratio``", "0.9 to 1.1", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001", "1.001 at ss_cold"

.. csv-table:: Operating-point SENSE less the end of power-up, largest over the benches
   :header: "Crossing", "Largest (mV)", "Bench", "Within 0.1 mV"

   "ss_cold", "-3.99e-07", "op", "yes"
   "cold_bcs", "-2.99e-07", "op", "yes"
   "ff_30_85_bcs", "+6.6e-08", "leak", "yes"
   "ff_30_85_wcs", "+2.26e-07", "leak", "yes"
   "ff_36_m40", "+1.99e-07", "op", "yes"
   "sf_30_m40", "+1.11e-08", "leak", "yes"
   "sf_30_85", "+9e-08", "loop", "yes"
   "sf_36_m40", "+1.58e-07", "op", "yes"
   "sf_36_85", "+1.4e-07", "loop", "yes"
   "fs_30_m40", "+3e-07", "loop", "yes"
   "fs_30_85", "-2.22e-07", "op", "yes"
   "fs_36_m40", "-1.8e-08", "dcpoint", "yes"
   "fs_36_85", "-6.8e-08", "leak", "yes"

.. crossing table ends

Each crossing judged
~~~~~~~~~~~~~~~~~~~~

A crossing is kept as a corner when the block misses a row there or gives the
worst value of a binding row of the specification. The corners of
``signoff/blh.toml`` count in that comparison, so a crossing must beat ff_hot
too, which the study does not run. From the full ``signoff run
signoff/blh.toml`` on the netlist of commit a085625, ff_hot gives vfp_mv of
0.726 mV, vfp_large_mv of 0.876 mV, idd_ua of 0.719 uA and gain_uv_per_na of
9.43 uV/nA. Every crossing meets every row with a limit in the tables above.

.. csv-table:: Crossings judged
   :header: "Crossing", "Judgement", "Reason"

   "ss_cold, cold_bcs", "corners already", "cold_bcs gives the least phase margin, 76.8 deg, and ss_cold the largest offset"
   "ff_30_85_bcs", "not kept", "its vfp_mv of 0.696 mV and vfp_large_mv of 0.841 mV lie under ff_hot's, and the stretch row rate_shift, which it gives worst, binds nothing"
   "ff_30_85_wcs", "not kept", "no worst value"
   "ff_36_m40", "kept as ff_cold", "the largest supply current, 0.724 uA, against 0.719 uA at ff_hot"
   "sf_30_m40", "mended", "the operating point did not converge; the boost switches now sit on the nodes they feed and the pivot tolerance is 1e-18 (A true DC point)"
   "sf_30_85", "kept as sf_hot", "the largest leakage gain, 10.1 uV/nA, against 9.61 uV/nA at ss_cold"
   "sf_36_m40", "mended", "as sf_30_m40"
   "sf_36_85", "not kept", "no worst value"
   "fs_30_m40", "not kept", "the least lp_shift, M1, NL-sink and load headroom of the project rows, each met, and no worst value of a binding row"
   "fs_30_85, fs_36_m40, fs_36_85", "not kept", "no worst value"

No crossing is listed as unmended. The two kept corners are in the
specification too, so Kaolin sizes to them, and the redesign for them moved
the leakage gain that the engine binds from ff_hot to sf_hot. The limiter rows
limit_ratio and limit_spread run their 40 samples at all six corners, and
their worst values, 1.634 and 0.116, come at ff_cold.

Mismatch
--------

The offset rows run 40 mismatch samples at tt, ss_cold and ff_hot with the
kit's mismatch models, and the limiter rows at every corner. The table gives
the three corners of the run of ``.ci/run`` on a clean clone at commit
7eaa686, before the limiter rows ran at cold_bcs, ff_cold and sf_hot:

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

At the three other corners the limiter rows give the figures below, from
``signoff run signoff/blh.toml`` at schematic level on the netlist of the
commit that adds ff_cold and sf_hot. cold_bcs shares the transistors of
ss_cold and gives the same samples. ff_cold gives the least limit_ratio and
the largest spread of all six corners, where Kaolin predicts a sigma of 0.103.

.. list-table::
   :header-rows: 1

   * - Figure
     - cold_bcs
     - ff_cold
     - sf_hot
     - Limit
   * - least limit_ratio of 40 samples
     - 1.65
     - 1.63
     - 1.77
     - 1.5
   * - sigma of ln(limit_ratio)
     - 0.115
     - 0.116
     - 0.072
     - 0.173

Mismatch on the undershoot
~~~~~~~~~~~~~~~~~~~~~~~~~~

The project row vfp_large_mismatch runs the pulse bench with 40 fixed-seed
mismatch samples, and every sample must keep vfp_large_mv under the 5 mV of the
vfp_large row. It runs at one corner, the one of the configuration where the
undershoot after the 1 V pulse is largest. Of the four corners that gives
ff_hot.

.. list-table:: vfp_large_mv at the four corners, without mismatch
   :header-rows: 1

   * - tt
     - ss_cold
     - ff_hot
     - cold_bcs
   * - 0.719 mV
     - 0.616 mV
     - 0.909 mV
     - 0.758 mV

Over the 40 samples at ff_hot the figures are these.

.. list-table:: Pulse bench over 40 mismatch samples at ff_hot
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Limit
   * - vfp_large_mv (mV)
     - 0.907
     - 0.0515
     - 0.827
     - 1.039
     - at most 5
   * - vfp_mv (mV)
     - 0.751
     - 0.0418
     - 0.685
     - 0.864
     - at most 5
   * - recovery_us (us)
     - 12.7
     - 0.73
     - 10.8
     - 14.1
     - at most 50 (stretch)

The worst sample lies 2.6 sigma above the mean, and the limit lies 79 sigma
above it. On the schematic the row is far from binding. With the wiring of a
laid-out node E the undershoot of the earlier point was about twice the
schematic's in the runs of "Pulse response", and the margin would stay large.

M0 and its replica set the limit current I_M0 = r I_LP, and Kaolin's charge
takes (r - 1) I_LP t_dis from C2 while the limiter holds. The undershoot
therefore moves with ln r by H(0) g0 r I_LP t_dis/C2. At ff_hot Kaolin's model
gives 0.453 mV per unit of ln r, which matches a t_dis of 3.3 us by hand. The
op bench's 40 samples at ff_hot give a sigma of ln r of 0.0671, from M0
against its replica and M2 against its copies, and Kaolin's Pelgrom sum gives
0.0618. M0 alone therefore predicts a sigma of vfp_large_mv of 0.030 mV. In a second simulation, stand-alone runs of copies of the ff_hot pulse and
op decks with the replica's three devices 0.66 um wide or 11 um long moved ln r
from 0.751 to 0.642 and 0.850, and vfp_large_mv to 0.854 and 0.962 mV. That is
0.517 mV per unit of ln r, and Kaolin's slope is 0.88 of it. With the circuit's
slope M0 predicts 0.035 mV. Both predictions lie under the 0.0515 mV of the
samples, so M0 does not set the spread alone.

signoff gives sample N the seed N in every bench. Both benches drew the same
mismatch, since the baseline of each pulse sample less REF equals the op
bench's offset_mv of the same sample within 2e-7 mV. Over the 40 pairs,
vfp_large_mv correlates with ln r by 0.56, so ln r alone accounts for 31 % of
the variance. A least-squares fit on the op bench's figures, the pulse bench's
slew and the output transistor's gm, which stand-alone op runs of copies of
the 40 sample decks printed, accounts for 97 % of it. Its slope on ln r, 0.506
mV, agrees with the replica runs.

.. list-table:: What moves vfp_large_mv over the 40 samples at ff_hot
   :header-rows: 1

   * - Quantity
     - Sigma
     - Fitted slope
     - Kaolin's slope
     - Share of the variance
   * - ln r, M0 against its replica and M2 against its copies
     - 0.067
     - 0.506 mV
     - 0.453 mV
     - 43 %
   * - ln g0, the output transistor's gm
     - 0.030
     - 0.848 mV
     - 0.766 mV
     - 25 %
   * - ln I_LP
     - 0.079
     - 0.247 mV
     - 0.226 mV
     - 14 %
   * - ln K, the bench's nl_slew_v_per_us
     - 0.125
     - 0.121 mV
     - -0.052 mV
     - 9 %
   * - V_LP0 minus V_E0
     - 7.5 mV
     - 0.84 mV/V
     - 1.48 mV/V
     - 1.5 %

M0 sets the largest share, about two fifths of the variance. The output
transistor's gm comes next, since the undershoot is H(0) g0 times the drop of
V_LP and g0 follows the current that the output source sets. I_LP, which
scales the charge that M0's excess current takes, comes third. Kaolin's slopes
agree with the fit for these three within 11 %. For K the signs disagree. In
Kaolin a faster fall ends t_dis sooner and takes less charge, while in the
samples a faster slew goes with a larger undershoot. The spread of K is real.
In six samples from the slowest to the fastest, the bench's slew lies 5 to
9 % under the steepest fall of V_NL over 0.5 us, and V_NL falls further where K
is larger, by 250 mV at 0.075 V/us and by 373 mV at 0.141 V/us. No run
isolates why the deeper fall outweighs the shorter t_dis.

The figures come from ``signoff sim signoff/blh.toml pulse --schematic
--corner ff_hot --samples 40 -j 2`` and ``signoff sim signoff/blh.toml op
--schematic --corner ff_hot --samples 40 -j 2`` on the netlist of commit
4549752. The four corners came from the same pulse command with ``--corner
tt,ss_cold,ff_hot,cold_bcs`` and no samples. The 40 pulse samples took 9.5
minutes with two jobs. The stand-alone runs are ngspice runs of copies of those
decks with the kit's ``.spiceinit``. Neither they nor the script of the fit
are committed.

Offset shares
~~~~~~~~~~~~~

The row offset_3sigma takes the op bench's offset over 40 mismatch samples at
tt, ss_cold and ff_hot. To see which devices carry that spread, run the offset
share study from the project's root:

.. code-block:: console

   $ .venv/bin/python studies/offsets.py

It runs the same samples with the kit's mismatch on one group of devices at a
time and writes ``studies/offsets.txt``. It takes about 13 minutes with its
default of two jobs, one ngspice each. ``--samples N`` runs N samples of each
group in place of the row's 40 and writes ``studies/offsets_N.txt``, and
``--no-run`` reads the runs in ``build/offsets`` again.

For each group the script writes a copy of ``cells/blh.spice`` and of the
configuration under ``build/offsets/groups``. In the copy every MOS device
outside the group carries mm_ok=0, which turns its mismatch off in the kit's
models, and the configuration differs from ``signoff/blh.toml`` only in that
netlist. ngspice draws no random number for a device with mm_ok=0, so on its
own every later device would take another device's draws. The script
therefore puts beside each such device a copy with all four terminals on its
bulk node, which draws the device's numbers and carries no current. Each group
then sees the mismatch of the row's own samples.

.. csv-table:: Groups
   :header: "Group", "Devices"

   "pair", "XMP1, XMP2"
   "load", "XMN1, XMN2 and the load diode XMX"
   "load_diode", "XMX alone, not counted in the sum of the shares"
   "tail", "XMT"
   "nl", "XMF, XMI"
   "lp", "every MOS device of lpstage"
   "output", "XMO, XMOP"
   "bias", "every MOS device of bias"
   "startup", "every MOS device of startup"
   "all", "every MOS device, as the row runs"
   "none", "no MOS device"

The study stops with status 1 unless its runs pass three checks. The first 40
samples of all must give the row's mean plus and minus three sigma as a run of
``signoff/blh.toml`` gives it. Every group must give the nominal offset, and
none must repeat it in every sample, within 0.1 uV. In each sample the groups'
shifts from the nominal must add up to that of all within 10 % of its sigma.
A missing or garbled value of any sample also stops it.

The table gives the sigma of op.offset_mv and each group's share of the
variance of all, sigma squared over that of all, in the row's 40 samples.

.. csv-table:: Offset sigma (mV) and share of the variance over the row's 40 samples
   :header: "Group", "tt", "Share", "ss_cold", "Share", "ff_hot", "Share"

   "pair", "1.127", "12.0 %", "1.126", "10.2 %", "1.127", "13.6 %"
   "load", "2.914", "80.3 %", "3.214", "82.8 %", "2.707", "78.3 %"
   "load_diode", "0.018", "0.003 %", "0.022", "0.004 %", "0.015", "0.002 %"
   "tail", "0.014", "0.002 %", "0.041", "0.01 %", "0.0005", "0 %"
   "nl", "0.074", "0.05 %", "0.085", "0.06 %", "0.066", "0.05 %"
   "lp", "0.189", "0.34 %", "0.217", "0.38 %", "0.168", "0.30 %"
   "output", "0.062", "0.04 %", "0.070", "0.04 %", "0.057", "0.03 %"
   "bias", "0.064", "0.04 %", "0.089", "0.06 %", "0.072", "0.06 %"
   "startup", "0", "0 %", "0", "0 %", "0.0004", "0 %"
   "all", "3.251", "", "3.532", "", "3.059", ""
   "sum of the shares", "", "92.8 %", "", "93.5 %", "", "92.3 %"

The mirror load dominates with 78 to 83 % of the variance, and the input pair
comes next with 10 to 14 %. Every other group together carries less than
0.6 %, and the load diode XMX alone carries almost nothing, as its first-order
share of zero predicts. The groups' shifts add up to the offset of all within
0.04 to 0.07 mV rms in each sample, so the block adds them linearly. The shares
still sum to only 92 to 94 %, because a sum of variances leaves out the
covariances of the groups' draws. In these 40 samples the shifts of the pair
and of the load correlate by 0.07 to 0.08. At ss_cold twice their covariance,
2 x 0.077 x 1.126 mV x 3.214 mV, is 4.5 % of the variance of all.

The nominal offset, with no mismatch, is -0.13, 4.34 and -3.67 mV at tt,
ss_cold and ff_hot. The mean of the row's samples lies 0.66 to 0.74 mV above
it at each corner, and the load group alone carries the same shift. Over 200
samples the shift falls to 0.31 to 0.33 mV, about 1.3 standard errors of that
mean, so the runs do not tell a systematic part of the load's shift from the
draw.

Kaolin's Pelgrom sum counts the pair and the mirror devices XMN1 and XMN2. The
table sets it beside the samples. With 200 samples the pair lies within 4 % of
Kaolin's figure, and the load lies 13 to 15 % above it. The 40 samples of the
row give a pair 16 % below Kaolin's figure, which is within the spread of a
sigma taken from 40 samples.

.. csv-table:: Offset sigma (mV) of Kaolin's Pelgrom sum and of the samples
   :header: "Corner", "Pair, Kaolin", "Pair, 40", "Pair, 200", "Load, Kaolin", "Load, 40", "Load, 200", "Sum, Kaolin", "All, 40", "All, 200"

   "tt", "1.343", "1.127", "1.287", "2.683", "2.914", "3.098", "3.001", "3.251", "3.449"
   "ss_cold", "1.342", "1.126", "1.286", "3.029", "3.214", "3.424", "3.313", "3.532", "3.753"
   "ff_hot", "1.344", "1.127", "1.287", "2.505", "2.707", "2.873", "2.842", "3.059", "3.240"

Over 200 samples the shares are 12 to 16 % for the pair, 79 to 83 % for the
load and 0.4 to 0.5 % for every other group together, and they sum to 95 %.

The figures come from ``.venv/bin/python studies/offsets.py --jobs 2`` and
``.venv/bin/python studies/offsets.py --jobs 2 --samples 200`` on the netlist
of commit 0ff2394, at schematic level. The first took 13 minutes and the
second 52 minutes. Neither ran on the extracted netlist.

Offset margin
~~~~~~~~~~~~~

The shares above put the offset in the pair and the mirror load, so Kaolin
sizes those two. It sizes them for a sigma of at most ``sizing.offset_sigma``
(3 mV), and smaller where needed so that, at every corner, the systematic
offset plus three times the Pelgrom sigma, the sigma taken 1.2 times larger,
stays within ``sizing.offset_bound``. Each sizing pass scales the sigma by the
room that the worst corner leaves, so the bound binds at one corner, ss_cold at
present. The allowance of 1.2 covers the sample sigma of 40 samples, which
lies up to 18 % above the true sigma at 95 % confidence, and the load's
Pelgrom part, which lies 13 to 15 % under the samples.

The issue that added this rule asked for a 3-sigma offset of at most 10 mV at
every corner. The table gives each bound that was tried. The 10 mV row is a
whole ``signoff run signoff/blh.toml`` at schematic level. The other rows are
copies of the tree with the bound edited in ``specs/blh_sg13g2.yaml``, then
``make sizes netlist views``, and ``signoff sim signoff/blh.toml BENCH
--schematic --corner C --samples 0 -j 1`` for the loop bench at cold_bcs and
the pulse and rate benches at tt, ff_hot and sf_hot (the 16 mV copy at tt and
sf_hot, and the 14 to 15 mV copies at cold_bcs too). The ratios are the bench
over Kaolin's prediction, the worst of the corners run, against the ratio
goals' 0.67 to 1.5. The last row is the point before the rule, sized for a
sigma of 3 mV at tt. The figures are from copies that are not committed, and
the table is their only record.

.. list-table:: Offset bounds tried
   :header-rows: 1

   * - Bound (mV)
     - Pair W/L (um), fingers
     - Load W/L (um), fingers
     - Kaolin's 3-sigma at ss_cold (mV)
     - Phase margin at cold_bcs (deg)
     - Recovery ratio
     - Rate shift ratio
   * - 10
     - 14.32/4, 4
     - 109.48/1, 28
     - 8.92
     - 59.0
     - 2.89
     - 3.11
   * - 11
     - 15.76/4, 4
     - 67.5/1, 18
     - 9.80
     - 65.6
     - 1.75
     - 2.11
   * - 12
     - 12.8/4, 4
     - 59.04/1, 16
     - 10.60
     - 68.4
     - 1.64
     - 1.89
   * - 13
     - 10.32/4, 4
     - 51.66/1, 14
     - 11.48
     - 70.9
     - 1.54
     - 1.71
   * - 14
     - 8.52/4, 4
     - 46.2/1, 12
     - 12.34
     - 72.9
     - 1.46
     - 1.58
   * - 15
     - 7.16/4, 2
     - 42.6/1, 12
     - 13.23
     - 74.6
     - 1.40
     - 1.49
   * - 16, kept
     - 6.06/4, 2
     - 38.9/1, 10
     - 14.09
     - 76.0
     - 1.34
     - 1.42
   * - before, 3 mV sigma
     - 5.48/4, 2
     - 37/1, 10
     - 14.67
     - 76.8
     - 1.31
     - 1.38

At 10 mV the loads grow to 109 um each at 1 um, the length that sets the
amplifier's gain, so their drain capacitance on V_AMP grows threefold. The
amplifier's output pole then falls towards the loop's unity-gain frequency, and
the loop bench gives 59.0 deg at cold_bcs and 59.9 deg at ff_hot, under the 60
deg of the phase margin row. From 11 mV up the phase margin holds, but the
benches' recovery and rate shift rise with V_AMP's capacitance while Kaolin's
do not. Its loop and pulse model takes that capacitance as the specification's
fixed 50 fF (``amplifier.load``), and (5), which gives the rate shift, has no
term for it. Below 16 mV the rate shift at sf_hot leaves its ratio goal.

The specification therefore keeps the bound at 16 mV. The whole sign-off run
on that point gives 14.97 mV at ss_cold, mean plus 3 sigma of 40 samples,
against Kaolin's 14.09 mV, and every other row and goal as before. The miss
stands on the pending list as kaolin:margin:offset. A bound nearer 11 mV needs
Kaolin to take V_AMP's capacitance from the sized devices, and a rate shift
that follows it.

Review runs
-----------

The runs below are of the earlier point, in the run of ``.ci/run`` on a clean
clone at commit 7eaa686, apart from the shaper's test.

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
``signoff run signoff/blh.toml`` at commit e4f80d6, and those of the generated
block at the earlier point from the run of ``.ci/run`` on a clean clone at
commit 7eaa686. Both are at schematic level, and each figure is the worst over
the corners, as signoff reports it.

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

The table below is of the present point, with its one C2 unit. It comes from
``signoff run signoff/blh.toml --only drc,lvs,pex`` at commit 41b154e. The
wiring on a net is the sum of the extracted capacitances on it in the netlist
of pex, which ``signoff extract signoff/blh.toml lpstage`` also writes.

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
     - 4743
   * - wiring on E
     - 0.91 fF, against a budget of 2 fF
   * - wiring on V_LP
     - 101 fF, so C2 is about 1.89 pF in all

The layout was also drawn and passed DRC, LVS and extraction from the
hand-sized netlist's sizes and from a test case with one 34 um C2 unit, a
stack of three in M2, a stack of two in M0 and a 1 um wide M1, each in a copy
of the tree with the netlist rendered from the same sizes.

Error amplifier layout
----------------------

``layout/erramp.py`` draws the subcircuit ``erramp`` from the sizes in
``cells/blh.sizes.json``, and ``make gds`` writes ``build/gds/erramp.gds``.
Every matched device is drawn as single-finger units of its finger width, all
in the same orientation, with the source on the left. lvs merges the units of
each device back into the schematic's instance, and drops the dummies, whose
gate, source and drain are all tied to the ring around them.

The input pair XMP1 (A) and XMP2 (B) and the tail XMT share one N-well inside a
VDD ntap ring. The mirror loads XMN1 (A) and XMN2 (B) and the load diode XMX
sit below in a VSS ptap ring. ``make gds`` prints the order of every row, and
at the present point it draws the rows below, top to bottom. D is a dummy.

.. list-table:: Rows of the error amplifier
   :header-rows: 1

   * - Row
     - Fingers
     - Why
   * - pair
     - D A B B A D
     - Two fingers each give one ABBA row. Both devices share one centroid, so
       a gradient across the row cancels to first order.
   * - loads, row 1
     - D A B B A A B B A A B D
     - Ten fingers each would make one row of 22 units, about twice the
       pair's width, so the loads fold into two rows.
   * - loads, row 2
     - D B A A B B A A B B A D
     - The second row swaps A and B. Each row of ten is ABBA cut short and
       leans towards A on the left, and the swapped row leans the other way,
       so the two rows together are a cross-coupled array with one centroid.
   * - load diode
     - D X X X X X X X X D
     - XMX carries the common-mode current only, and its row has dummies so
       that its end fingers see the same neighbours as the others.

A dummy closes each end of every row, so that the outer fingers see the same
neighbour at the same spacing as the inner ones. The script picks the fewest
rows of loads that are no wider than the pair's row, and allows only counts
that keep one centroid, that is an even count of rows, or rows whose length is
a multiple of four.

Each row has its gates on top and its drain and source tracks below, on
Metal3, reached by the Metal1 stripes. The tail sits below the pair with its
drain on the pair's centre line, so the tail current reaches every source of
the pair along the one tail track from the middle. SENSE and REF run on Metal3
from the left edge to the same end above the pair, so both routes have the
same length, the same metal and one via for each finger. V_AMP and V_DIODE
join the two rings on Metal2 risers placed symmetrically, V_AMP at the left
edge of the rings and V_DIODE at the right, and V_X has its own riser beside
V_AMP.

.. list-table:: Ports of erramp
   :header-rows: 1

   * - Port
     - Metal
     - Edge
   * - SENSE, REF, PB, V_AMP
     - Metal3
     - left
   * - VDD
     - Metal1
     - the pMOS ring
   * - VSS
     - Metal1
     - the nMOS ring

The table below comes from ``signoff run signoff/blh.toml --only drc,lvs,pex``
and ``signoff extract signoff/blh.toml erramp`` on the sizes of the commit that
adds this section. The wiring of a net is the sum of the extracted
capacitances on it. SENSE and REF differ by 0.6 fF, since the SENSE track runs
nearer the ring. Each input couples to the drain of its own side, SENSE to
V_AMP by 0.31 fF and REF to V_DIODE by 0.27 fF.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - drc
     - no violation (density and antenna rules not run)
   * - lvs
     - match, with the eight dummies dropped
   * - pex
     - passes
   * - erramp.area_um2
     - 1756
   * - wiring on SENSE and REF
     - 10.1 fF and 9.5 fF
   * - wiring on V_AMP
     - 24.3 fF

Bias and output stage layout
----------------------------

``layout/bias.py`` and ``layout/outstage.py`` draw the subcircuits ``bias``
and ``outstage`` of the netlist with the same PCells and helpers as the LP
stage, and ``make gds`` writes ``build/gds/bias.gds`` and
``build/gds/outstage.gds``. Each script takes every width, length and finger
count from the device's role in ``cells/blh.sizes.json``, so a new design point
redraws both cells. Each refuses a role drawn as a stack or as copies, which it
cannot draw.

In the bias, the four nMOS sit in one row in a VSS ptap ring, with the tops of
their Activ level, so that one Metal2 track joins every gate to IBIAS. The
mirror pair XMB0 and XMB1 sets PB, and with it the amplifier's tail and the
output source, so it is drawn as one-finger units in the same orientation,
in an order that is symmetric about the middle of the row, so the two devices
share one centroid. At the present point the order is ABABBABA, where A is a
finger of XMB0. lvs merges the units into XMB0 and XMB1. The script requires
the same finger width and length for the two devices. When both finger counts
are odd, the innermost pair of places holds one unit of each, and the
centroids then differ by a fraction of a finger pitch.

The four pMOS of the bias sit in one N-well inside a VDD ntap ring above the
nMOS row. Each pMOS diode stands over the nMOS that feeds it, and one upright
Metal2 wire joins the drains of the two. XMPS2 sits beside XMPS and shares its
gate track. PB and PB_LP run on up over their
diodes to the top edge, IBIAS leaves at the left edge and V_S at the right
edge. The bias uses Metal1 and Metal2 only.

In the output stage, XMO sits in a VSS ptap ring with its gate track (V_LP)
below it. XMOP sits in its own N-well inside a VDD ntap ring above it, with its
gate track (PB) above it. The drains of both face the gap between the rings,
and V_LP and PB leave at the left edge on Metal2. FB runs on Metal3, which no
other net of the cell uses. A Metal3 wire joins the two drain tracks and runs
out to the right edge in the gap between the rings, so FB crosses only the VSS
and VDD rings. Keep FB on Metal3 when you route it in the top cell.

Both cells use rings 1 um wide, as the LP stage does, and one ThickGateOx
rectangle 1 um beyond the rings, which is also the outline of the cell. Every
port is labelled on metal in the top cell.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Port
     - Metal
     - Edge
   * - bias
     - IBIAS
     - Metal2
     - left
   * - bias
     - PB, PB_LP
     - Metal2
     - top
   * - bias
     - V_S
     - Metal2
     - right
   * - outstage
     - V_LP, PB
     - Metal2
     - left
   * - outstage
     - FB
     - Metal3
     - right
   * - both
     - VSS, VDD
     - Metal1
     - on the rings

The table below comes from ``signoff run signoff/blh.toml --only drc,lvs,pex``
on the tree of commit 0ff2394 with this change. The area is the cell's
bounding box, 72.98 by 15.33 um for the bias and 11.93 by 14.19 um for the
output stage, and the floorplan spacings in the scripts give the same sides by
hand.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - bias
     - outstage
   * - drc
     - no violation (density and antenna rules not run)
     - no violation (density and antenna rules not run)
   * - lvs
     - match
     - match
   * - pex
     - passes
     - passes
   * - area_um2
     - 1119
     - 169

Both cells were also drawn and passed DRC, LVS and extraction from a copy of
the sizes with 3 fingers in XMB0 and 5 in XMB1, 2 fingers in XMB2, XMP0, XMPS2
and XMO, 3 fingers in XMPL, and XMOP 4 um wide in 3 fingers, in a copy of the
tree with the netlist rendered from the same sizes. That copy is not
committed. XMOP's fingers are then 1.335 um wide, an odd multiple of 5 nm, so
the centre of its Activ lies off the kit's grid. ``draw.Mos`` therefore starts
the source and drain stripes on the grid, and the scripts round each ring's
inner box out to 10 nm, so that the ring's contacts stay on the grid.

Guard-ring check
----------------

Every MOS of a drawn cell sits in a closed guard ring of its own kind, a ptap
ring around nMOS and an ntap ring in the same N-well around pMOS. Sign-off
extracts no substrate, so neither LVS nor the extracted netlist shows a ring
that is missing, broken or too narrow. ``layout/rings.py`` checks the rings on
the GDS itself.

You run the check with ``make check-rings``, which draws the layouts first.
``make test`` runs it after pytest and before signoff. The check reads each
``[[cell]]`` of ``signoff/blh.toml`` that names a layout, flattens the cell of
that name in its GDS, and sorts the active area as the table below shows.

.. list-table:: Shapes that the check sorts
   :header-rows: 1

   * - Shape
     - Layers in the flattened cell
   * - MOS
     - Activ under GatPoly
   * - nMOS
     - a MOS outside NWell and free of pSD
   * - pMOS
     - a MOS inside NWell and under pSD
   * - ptap
     - Activ free of GatPoly, under pSD and outside NWell
   * - ntap
     - Activ free of GatPoly, inside NWell and free of pSD

An nMOS passes when it lies in a hole of a ptap shape, and a pMOS when it
lies in a hole of an ntap shape that touches its own N-well. That shape must
be at least as wide everywhere as the rings that the layout scripts draw,
which is RING in ``layout/draw.py`` (1.0 um). Since the check intersects
the layers, a ring whose pSD or NWell leaves part of its Activ uncovered is
open or narrow there too.

The check prints each ring that holds a MOS, with its cell, kind, box, least
width and count of MOS, and it ends with PASS or FAIL. This is its output for
the LP stage of commit 0ff2394.

.. code-block:: text

   rings: least ring width 1 um, from RING in layout/draw.py
   rings: lpstage: reading build/gds/lpstage.gds
   lpstage: ptap ring (3.6, -2.55; 54.6, 5.92) um, 1 um wide, around 7 MOS
   lpstage: ntap ring (13.8, 7.24; 18.48, 11.29) um, 1 um wide, around 1 MOS
   lpstage: ntap ring (3.6, 14.53; 74.58, 20.81) um, 1 um wide, around 6 MOS
   rings: PASS, 14 MOS in closed rings in lpstage

Each fault is one line that begins with FAIL and names the cell and the MOS
by its kind and box, and the check then exits with 1.

.. list-table:: Faults that the check prints
   :header-rows: 1

   * - The line says
     - Meaning
   * - lies in no closed ptap ring: the nearest ptap ring is broken at BOX,
       a gap of G um
     - The ring is open. BOX is the piece that closes it, found by closing the
       taps by the least amount that encloses the MOS.
   * - lies in no closed ptap ring: the nearest ptap, BOX, does not close
       around it
     - No gap of up to 20 um closes a ring around the MOS, so the check names
       the tap nearest to it.
   * - lies in no closed ptap ring, and the cell has no ptap
     - The cell holds no tap of that kind.
   * - lies in a ptap ring BOX only W um wide at BOX
     - The ring is closed but narrower than RING at that place.
   * - lies in an ntap ring BOX, not a ptap ring
     - The ring is of the wrong kind.
   * - lies in an ntap ring whose NWell is not the NWell of the device
     - The pMOS sits in an N-well of its own, apart from the ring's.
   * - is neither nMOS nor pMOS
     - The MOS straddles the NWell edge, lies partly under pSD, or has the
       implant of the other kind.

A missing GDS, a cell missing from it, a file that KLayout cannot read and a
cell without a MOS each give a FAIL line of their own. A configuration that is
missing, is not valid TOML or names no drawn cell stops the check with exit
code 2. No case counts as a pass.

The check looks at Activ, GatPoly, pSD and NWell only. It does not check the
contacts and metal on a ring, that the ring is tied to VSS or to the well's
supply, or how far a MOS lies from its ring, and a MOS inside a larger ring
passes however far away that ring is.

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
     - H(0) g0 Q/C2, with Q the lesser of lambda times the integral of (11)
       and the charge that the limiter lets through ("The undershoot model")
     - the vfp_single and vfp_large limits
   * - limiter_large
     - t_max of (17) for the 1 V pulse
     - below its t_dis, so that the limiter engages
   * - recovery
     - the amplifier's memory of the pulse, then M1's return into the 0.5 mV
       band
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

The model also shows, without using them as constraints, the undershoot with no
limiter and both sides of (22) in its corrected form, with n V_T in the
denominator. Both take t_dis from the paper's own (16), as (22) is written, and
not from the amplified one that the undershoot rows use. The limits of each row
are read from ``signoff/blh.limits.toml`` and the margins from the
specification.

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
     - 0.100 pF
     - 0.40 pF
   * - I_LP
     - 20.0 pA
     - 17.1 pA
   * - C2
     - 1.83 pF
     - 7.97 pF
   * - A_AMP
     - 59.3
     - 100
   * - g0 at tt
     - 1.70 uS
     - 1.56 uS
   * - V_LP0 - V_E0
     - 0.28 V
     - 0.295 V
   * - C_E
     - 2.4 fF, the budget
     - 1.24 fF

Each figure below is the one of least margin over the four corners, with the
corner in brackets, from the engine's model at commit 08dd30a.

.. list-table::
   :header-rows: 1

   * - Figure
     - Engine
     - Hand-sized
     - Bound
   * - k_v_per_us (V/us)
     - 0.111 (ff_hot)
     - 0.138 (ff_hot)
     - 0.15
   * - pm_deg (deg)
     - 78.2 (cold_bcs)
     - 85.4 (cold_bcs)
     - 60
   * - amp_pole_ratio
     - 10.0 (cold_bcs)
     - 19.5 (cold_bcs)
     - 10
   * - vfp19_mv (mV)
     - 2.50 (cold_bcs)
     - 0.29 (cold_bcs)
     - 2.5
   * - vfp_mv (mV)
     - 2.64 (cold_bcs)
     - 0.32 (cold_bcs)
     - 5
   * - vfp_large_mv (mV)
     - 2.84 (cold_bcs)
     - 0.37 (cold_bcs)
     - 5
   * - recovery_us (us)
     - 44.4 (ff_hot)
     - 1.2 (tt)
     - 50
   * - leak_gain_uv_per_na (uV/nA)
     - 15.0 (ff_hot)
     - 9.5 (ff_hot)
     - 15
   * - f21
     - 25.2 (ss_cold)
     - 102 (ss_cold)
     - 10
   * - idd_ua (uA)
     - 0.60
     - 0.63
     - 1.5
   * - area_um2 (um2)
     - 4,889
     - 11,370
     - 12,000
   * - leakage_ratio
     - 200 (ff_hot)
     - 171 (ff_hot)
     - 10

The hand-sized circuit meets every constraint, and the engine reaches the
same constraints with less than half of the area, mostly by a C2 of 1.79 pF
in place of 7.97 pF. Its point sits on several bounds at once. The small C2
makes (19) with the C_E budget bind at cold_bcs, where C2 is 10 % low, the
amplifier's pole binds there too, and the leakage gain binds at ff_hot. The
engine's margins are the ones that the specification names, half of the
vfp_single limit for (19) with the 2.4 fF budget, lambda = 2 on a discharge
that the limiter does not bound, and 75 % of the leak_gain_loop and
supply_current limits. No further margin is kept, so a point on a bound is
only as good as the model at that bound. The hand-sized circuit's undershoot
lies inside the 0.5 mV band, so its recovery is the shaper pulse's own tail.

The corners ff_cold and sf_hot, which the crossing study keeps, move the
leakage gain's bound from ff_hot to sf_hot. There the engine needs 2.4 % more
g0, so g0 at tt rises from 1.66 uS to 1.70 uS and C2 from 1.79 pF to 1.83 pF
with it, while the other variables stay on their bounds. The first table gives
the new point, and the second still holds the four corners of commit 08dd30a.

The model's supply current and area are estimates. For the engine's point it
gives 0.60 uA, where the op bench measures 0.702 uA at tt on the generated
block, 17 % more. The model takes the output current from g0 as g0 n V_T,
while the output device at 0.7 V works in moderate inversion and carries more
than that. The device sizing predicts 0.710 uA from the tables, and the
engine's supply row keeps 25 % of the limit in hand, so neither gap threatens
the row. The area is 3,000 um2 for the fixed parts plus the MIM area of C1 and
C2 with 50 % for packing. The drawn LP stage of the generated block takes
4,743 um2 of the 4,889 um2 that the model gives for the whole block, which
leaves 146 um2 for every other stage, so the estimate is likely low and the
area estimate stays untested until the whole block is drawn.

The two optimisers
------------------

scipy runs SLSQP from eight seeded starts in the logarithm of each variable,
each start first stepped towards feasibility. optuna runs its TPE sampler with
the specification's seed and 2000 trials, with the worst margin of each
constraint set on its trial. ``make bench`` runs both on the default
specification in one run. One run of ``make bench`` at commit 41b154e gave
these figures.

.. list-table::
   :header-rows: 1

   * - Optimiser
     - Wall time (s)
     - Evaluations
     - Objective
   * - scipy
     - 4.7
     - 2184
     - 4949.2
   * - optuna
     - 58.6
     - 2001
     - 5332.0

The objective is the area in um2 plus 100 per uA of supply current. optuna
ends 7.7 % above scipy, where ``tests/test_optimise.py`` asks for 5 %. Both
points meet every constraint, as
``.venv/bin/python -m kaolin design specs/blh_sg13g2.yaml`` shows with each
optimiser at the same commit. Four further runs of the optuna search at the
same commit, each a call of ``kaolin.optimise.design`` with one setting of the
sampler changed in a script that is not committed, gave these objectives.

.. list-table::
   :header-rows: 1

   * - Setting
     - Objective
     - Above scipy
   * - 4000 trials
     - 5164.4
     - 4.3 %
   * - univariate TPE
     - 5141.0
     - 3.9 %
   * - 100 expected-improvement candidates
     - 5310.7
     - 7.3 %
   * - 100 start-up trials
     - 5147.0
     - 4.0 %

Three of the four settings come within 5 % of scipy, but the default search
ended short of the least-area point, which lies where several constraints meet.
With the corners ff_cold and sf_hot of the crossing study in the
specification, the test in ``tests/test_optimise.py`` gives an objective of
4993.2 for scipy and 5203.7 for optuna, 4.2 % above, so it passes and the row
kaolin:engine:optuna is off the pending list. The default search still ends
above scipy, so use scipy, the default, for design work.

The same run of ``make bench`` then timed the whole flow from the
specification to a netlist, that is designing with scipy, sizing from the
tables and rendering, beside one op bench run at tt through
``signoff sim signoff/blh.toml op --corner tt --schematic``.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - design, size and render
     - 10.7
   * - op bench at tt, one run
     - 4.5

The flow takes 2.4 times as long as one op bench run. Most of the sizing time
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
- The conditions of (20) are evaluated in ``kaolin/equations.py`` without
  their second line, the shift of the rate. The engine takes that shift from
  (5) with a K_a fitted to the rate bench, since the paper gives none (Event
  rate).
- (22) as printed lacks n in its denominator. The engine takes the corrected
  form with n V_T, derived from (14) and (21) in the tests.

The paper gives the shape factor lambda of Section IV.A as 1.6 from SPICE. The
engine's own loop model of Fig. 2 gives 0.92 for a 20 mV pulse at the Table I
values, because its discharge current peaks at 387 I_LP rather than at the
641 I_LP that (11) gives at the t_dis of (16). The test that asks for lambda
between 1 and 3 stays in ``tests/test_equations.py`` as a listed miss, and
the engine sizes with lambda = 2 from the specification. The pulse bench with
the extracted LP stage in place measures 1.05 times (19) for the 20 mV pulse
and 1.19 times for the 1 V pulse at tt, as Pulse response says, so lambda = 2
is on the safe side.

What was not run
----------------

The rows above are met at schematic level only. The whole BLH has no layout
yet, so no row is met after extraction. The LP stage, the error amplifier, the
bias and the output stage are laid out, each checked by DRC, LVS, extraction
and the guard-ring check, and the NL stage, the start-up circuit and the top
cell are not. The offset share study ran at schematic level on the netlist
before the offset bound, and the bounds of Offset margin other than 10 and 16
mV ran only the loop bench at cold_bcs and the pulse and rate benches at some
corners. The extracted LP stage was simulated
only in copies of the tt and ff_hot pulse decks of the earlier point, outside
sign-off, and the present point's extracted LP stage was not simulated. The
accuracy, hand-comparison and separate-bias runs of the leak, loop and pulse
benches were made on the earlier point and not repeated on the present one.
The undershoot study runs at schematic level, with an ideal capacitor for the
extra capacitance on E, and no mismatch samples. The bench kaolin predicts
only for the schematic, since it refuses any netlist that the sizes file does
not render, so it cannot run on an extracted block yet. The pair, noise and
rate benches run at schematic level at the six corners with no mismatch
samples, the noise bench with one seed that every corner shares, and the noise
bench reads M1's current from a device name that only the schematic holds.
The stretch row ic_spread is missed at every corner. The Table II study ran at
tt only, with two seeds. The loop and leak benches run only at the six
corners of the configuration, with no mismatch samples, and the pulse bench
runs its 40 mismatch samples at ff_hot only. The crossing study ran once at
schematic level, with one run of each bench at each crossing and the op
bench's 40 mismatch samples, and the undershoot study still covers only the
first four corners. A run of ``.ci/run`` on a clean clone at commit 5ddb00e, with an empty
HOME and pinned to two cores by ``taskset -c 0,1``, ended with exit status 0 in
644 s, against the 60 minutes that CI allows. The accuracy and
hand-comparison runs of the three benches were made
at tt, and at ff_hot where the text says so. The device tables were compared
with a direct operating point at one grid point and one point between grid
points only. The layout, the views, the test-pulse clock and the
tables' interpolation error stand in the pending list, with the gaps of the
pair and rate predictions and the missed ic_spread.
