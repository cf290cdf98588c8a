Design review
=============

This table follows the review of the Kaolin plan and the second review of
the plan. It gives each failing case, its severity, the fix in the design or
the reason for none, and the test or run that covers it. The last column says
whether that test or run exists in the repository now. A test that does not
exist yet has a row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - A chain referenced to VDD needs V_AMP near 2.9 V, above the
       amplifier's range, so the loop saturates and the op, supply and
       offset rows fail.
     - high
     - The chain is referenced to VSS. The output device is an nMOS gated
       by V_LP near 0.7 V with a matched pMOS source, and M1 sits in its
       own N-well tied to its source. Kaolin refuses a point whose levels
       leave their bounds at any corner.
     - op bench levels at every corner; the project row amp_balance; a
       Kaolin case just outside the amplifier's range must be rejected
     - yes, the Kaolin cases in tests/test_devices.py
   * - 2
     - The leakage gain is 2.3 kOhm, so 2.3 uV/nA, and the specification's
       5 mV/nA is met by an open or saturated loop.
     - high
     - The locked row leak_gain_loop bounds it at 20 uV/nA. The leak bench
       runs with reltol 1e-7 or tighter.
     - leak bench at every corner, and the fault leak_open_loop, an
       open-loop copy of it that must fail leak_gain_loop
     - yes
   * - 3
     - F of 10 gives 47 deg of phase margin at ss_cold and 41 deg cold with
       bcs.
     - high
     - The total lag at the worst corner is held under 25 deg, with the
       amplifier pole at 10 omega_u or more. Cold with bcs is kept as the
       corner cold_bcs.
     - loop bench at every corner, cold_bcs included, against Kaolin's
       predicted margin in the prediction report
     - yes
   * - 4
     - M0 mirrored from IBIAS gives a limit ratio of 0.48 at ss_cold, so M2
       leaves saturation and the baseline moves.
     - high
     - M0 is biased by a diode-connected replica of itself, fed by a double
       copy of M2, with its source on V_S.
     - op bench limiter probe, project rows limit_ratio (at least 1.5 in
       every sample) and limit_spread
     - yes
   * - 5
     - A source shift from a rail divider gives V_LP0 minus V_E0 of 0.09 to
       0.51 V over the corners.
     - medium
     - V_S is the gate-source voltage of a wide nMOS diode at a current
       density far below the output device's, so it tracks V_LP0 less a
       sub-threshold step. C_E is budgeted at 2 fF.
     - op bench, project row lp_shift; pulse bench on the extracted netlist
       at ff_hot; node E's extracted capacitance in the report
     - op bench yes, pulse bench at schematic level only, the rest no
   * - 6
     - A CR-RC^3 network blocks DC, so the leak bench reads zero.
     - medium
     - The charge enters as (Q/tau)e^(-t/tau) and the summed input current
       passes through H(0)/(1 + s tau)^3.
     - tests/test_shaper.py
     - yes
   * - 7
     - The offset budget counted the input pair only, and the load's
       mismatch counts fully in weak inversion.
     - medium
     - Kaolin sizes the pair and the load together by the Pelgrom sum of
       both, to a 3 mV sigma.
     - offset_3sigma over 40 samples at three corners, against Kaolin's
       Pelgrom sum in the prediction report and a hand calculation in
       tests/test_devices.py
     - yes
   * - 8
     - Equation (22) is misprinted, and the printed form drives C2 to about
       159 pF.
     - medium
     - The corrected form predicts the circuit without the limiter only.
     - pytest of (22) from (14) and (21); pytest that C2 stays under 10 pF
     - no
   * - 9
     - At power-on C2 charges at I_LP alone for about a second.
     - medium
     - For a supply that rises faster than the timer, a timed pre-charge
       switch ties V_LP to the output replica, and a boost raises I_LP and
       M0's limit about tenfold until the loop has settled.
     - startup bench with uic at every corner, project row startup
     - yes, for the 10 us ramp of the startup bench
   * - 10
     - The fault inl_tenfold planted in the YAML would be absorbed by the
       optimiser.
     - medium
     - The fault patches the NL bias ratio in cells/blh.sizes.json with C1
       unchanged. V_NL, V_LP and E are labelled in the top cell.
     - project row nl_slew on the clean and the patched copy
     - yes
   * - 11
     - The fault m0_shorted can hide behind the 20 mV single pulse.
     - medium
     - The locked row vfp_large (1 V pulse) catches it.
     - m0_shorted must fail vfp_large
     - yes, with the netlist template patched

Second review
-------------

The second review was made by reading the plan and the specification. Each
case below was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - A pre-charge device that must pass under 1.7 pA at V_LP0 leaves V_LP
       about 0.2 V low after 1 ms, so the baseline needs about 45 ms.
     - high
     - The pre-charge is a switch that the power-on timer opens, and it
       acts for a supply that rises faster than the timer. After it opens,
       boost sources raise I_LP and M0's limit about fourteenfold and fade
       out as the timer node reaches VDD. A first version without the boost
       left SENSE 20 mV high for 2 ms, because the replica's error then
       clears at I_LP/C2.
     - startup bench, project row startup (1 ms) at every corner
     - yes, for the 10 us ramp of the startup bench
   * - S2
     - A threshold error of n V_T ln 2 at -40 C halves M0's limit, and 40
       samples rarely show the dead channel that follows.
     - high
     - M0 and its replica are stacks of three 0.6/10 um devices with two
       fingers (18 um2), and M2 and its copies stacks of two (12 um2). The
       limit stays above I_LP at 6 sigma at -40 C.
     - project rows limit_ratio and limit_spread (sigma of ln(I_M0/I_LP) at
       most ln(2)/4) over 40 samples at three corners
     - yes
   * - S3
     - The undershoot scales with g0/C2 and is worst cold with bcs, a
       crossing that no pulse bench runs.
     - medium
     - The crossing is kept as the corner cold_bcs, so every row runs
       there, the pulse bench included.
     - pulse bench at cold_bcs on the extracted netlist
     - corner and bench yes, at schematic level only
