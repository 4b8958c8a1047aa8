Design review
=============

The channel plan was taken apart before any circuit existed, by working
concrete cases through it: normal operation, the limits of range and
headroom, mode changes, and the budgets. A second reading of the plan and
the specification added cases C1 to C5. Every finding below was worked by
hand from the kit's model cards and the plan's numbers; the column on the
right names the bench or run that now covers it, or says that none exists
yet. Bench names are those of ``signoff/lade.toml``.

The ``channel`` bench is named below as the covering run for R3, R7, V4
and S1 to S5. It now runs from a resistive supply with the electrode at
vref through calibration (see S1, S2 and S5), and fits its time limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - A single pseudo-resistor with a fixed gate conducts
       I_F·exp(ΔV/U_t). At an output 0.4 V from vref it draws tens of nA,
       so the output collapses within 100 µs of a step and a 5 mV, 100 Hz
       sine settles far off centre.
     - high
     - Bounded element: two PMOS in series, each gate referenced to its own
       end through the replica's level shift, so the current stays near
       I_F for either polarity.
     - ``pr_iv`` (current reaching x over ±0.4 V, row pr_imax_ratio ≤ 20
       at every corner); ``preamp_swing`` (row swing, and
       swing_decay_err_pct ≤ 10 for each polarity of a ±4 mV step).
   * - R2
     - At 70 C a minimum p+ diffusion on x leaks about 120 fA and has
       about 3 pS at zero bias, as much as the element. With init open the
       output then sits at a multiple of the OTA offset, so the offset
       calibrated with init closed is not the one in use.
     - high
     - C_B = 1 pF and C_A = 100 pF so I_F is about 75 fA; x carries one
       p+ diffusion in a vref well with the area and perimeter of an
       enclosed gate; init drives the element on, with a half-size dummy.
       The real gate-edge leakage is not simulated, because the kit has no
       model of it.
     - ``init_release`` (step at the output when init opens, every corner);
       ``preamp_ac`` at ff_hot with the drawn junction areas (row
       highpass). ``offset`` (row init_diff, the output in use less that
       with init closed, over 20 samples at every corner) misses at
       ss_cold and ff_hot: in use the output moves by 0.25 to 0.73 of the
       OTA's offset (failure note "Preamplifier: the output in use moves
       by a share of the OTA offset").
   * - R3
     - A keep-or-drop search reads a true count of 0.4 to 0.6 as zero in
       its short top window and never recovers the bit.
     - high
     - Three-way steps of 16, 8, 4, 2 and 1 from code 32 (zero holds the
       code), then the chosen code and its neighbour over fresh equal
       windows.
     - ``logic`` (zeros 0.5 to 4.5 steps either side of every decision, at
       the ss_cold and ff_hot count slopes and eight phases of pulse_n); the
       ``channel`` bench (logic acting on the transistors); ``offset`` (row
       residual over 20 samples at every corner).
   * - R4
     - One threshold node shared by both comparators is kicked by each
       reset, so the two paths lock and the count difference reads zero
       near zero input.
     - high
     - Separate vth_a and vth_b legs with 2 pF each, separate supply
       returns, cascoded transconductor outputs.
     - ``phase_scan`` at every corner (row phase_lock, missed); ``make
       pathdrift`` at tt outside CI (codes 27 to 37 with the input shorted,
       pathdrift record).
   * - R5
     - A sourcing PMOS pair at ss_cold leaves its tail 0 to 60 mV, so the
       ±0.4 V linear range is lost on one side.
     - high
     - nfet_01v8_lvt pair sinking from vdd-referenced integrators,
       NMOS-input comparators, sinking DAC units. The pair's wells sit on
       its gates (DTMOS), which lowers its gate-source drop to 0.23 V at
       ss_cold.
     - ``gm_dc`` at every corner (rows gm_flat, gm_headroom and the three
       floors).
   * - R6
     - A plain .dc of the trim path has no DC path at the integrator
       nodes, so the outputs float to a rail.
     - medium
     - The outputs are held by ammeter sources at vdd, vdd − 0.25 and
       vdd − 0.5 V and the differential current is nulled per code.
     - ``trim`` at every corner (rows trim_up, trim_down).
   * - R7
     - In the channel bench's short windows one count is tens of mV, so
       calibration is decided by phase alone and a swapped pulse pair or
       trim bus would pass.
     - medium
     - Start from .op with a short settle, and an offset far outside the
       trim range injected at the transconductor's reference during
       calibration (0.3 V, see S1), so the search must walk the code to 63.
     - ``channel`` at every corner (row channel_code: code 63 kept; the
       code after every window in its log). The walk does not show the
       order of the trim bus (see S1), which the model bench's chain does
       (planted fault tests/faults/trim_bus_reversed.patch, row model). The
       planted swap of pulse_p and pulse_n fails ``polarity`` (row
       chan_polarity).
   * - R8
     - ngspice drops res_xhigh_po's temperature coefficient, so at 70 C
       silicon has about 10% less resistance and the trim range shrinks.
     - medium
     - The unit current is set by a fixed voltage across a res_xhigh_po
       replica, so the trim voltage follows the degeneration.
     - ``trim`` at every corner. One run outside CI, in a plain ngspice
       deck at ff_hot with both resistors scaled by 0.90, gave 27.80 mV
       against 28.30 mV unscaled; it is not a make target yet.
   * - R9
     - The configuration of kind models has no DRC, LVS or extraction, so
       a drawn preamplifier would go unjudged.
     - high
     - The drawn preamplifier gets its layout key and its own
       configuration of kind analog.
     - ``signoff/lade_preamp.toml`` (DRC, LVS and extraction of the drawn
       core, rows core_gain, core_highpass, core_noise; its layout fault
       fails lvs); the channel configuration's preamplifier rows run on
       the extracted core.
   * - R10
     - After calibration a 20 mV electrode step moves x by 14 mV, which
       returns only at I_F/C_B, so the channel is blind for seconds.
     - medium
     - Not fixed in the first release. The recovery time is to be stated
       in the datasheet, and an overload re-initialisation is the first
       mode to add.
     - None yet.
   * - C1
     - Releasing short and init on one clock edge stores the electrode
       voltage on C_A while the element is still on. An electrode at
       +4 mV at release then asks for +0.8 V at the output when it swings
       to −4 mV, which clips for seconds.
     - high
     - The logic opens init, waits 64 clocks, opens short, waits 64
       clocks, then raises done.
     - ``logic`` (order and waits in every case); ``init_release`` (the
       release order on the preamplifier); ``preamp_release`` (the
       electrode at +4 mV during calibration and −4 mV after, row
       release_peak).
   * - C2
     - With the two devices joined at their sources, the x-side well
       holds x and a diffusion forward-biased by about 0.2 V at 70 C,
       whose carriers x can collect. The kit's models send junction
       current only to the well, so no bench shows it.
     - high
     - The devices are joined at their drains, each gate referenced to
       its own end, so the inner node follows the lower end.
     - ``pr_iv`` (row pr_forward: the largest forward bias of a diffusion
       in x's well over the ±0.4 V sweep, at most 35 mV at every corner).
       The leakage itself cannot be simulated with the kit's models.
   * - C3
     - A charge released at x is judged at x, where 0.1 mV allows 10 fC.
       That charge lands on C_B and moves the output by 10 mV, and decays
       only in about 0.35 s.
     - high
     - The step is judged at the output, in a transient, with the release
       order of the logic.
     - ``init_release`` (row init_step_mv within ±0.2 mV).
   * - C4
     - Going from code 31 to 32 moves every unit to the other output, so
       the middle step carries twice the DAC's mismatch error. At the
       budgeted 0.5 mV the best residual can exceed 1 mV on a die whose
       other offsets cancel.
     - medium
     - The DAC's mismatch is budgeted at σ ≤ 0.1 mV, and the mismatch
       runs are to measure every code step.
     - ``offset`` (rows dac_step_worst ≤ 1.2 mV and dac_step_min ≥ 0,
       every code step over 20 samples at every corner). The middle step
       is off its mean by about 0.1 mV (σ).
   * - C5
     - A few fF between the integrator wires lets one reset kick the
       other path, so the paths can lock within a few kHz and hide EEG
       near zero input.
     - high
     - Estimated coupling between the integrator wires and a real supply
       impedance are in the benches.
     - ``phase_scan`` (5 fF between the paths, rate difference at six
       starting phases, row phase_lock, listed); ``make pathdrift`` outside
       CI (bond-wire supply, codes 27 to 37).

Review of the changes
---------------------

The changes that the first transistor cut made to the plan (the element
joined at its drains, the release order, divider thresholds, the extra
channel pins and the short build of the logic) were worked through in
the same way, from the specification, the plan and a description of the
changes only, by hand and without simulation. That reading did not check
the element's on-resistance at ss and 0 C in init mode, the exact split
of the release charge, comparator kickback on the divider thresholds,
ground bounce on vssa and vssb, or the CPU time of the short build. The
findings, and what the schematic runs say about them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - V1
     - Two devices in series conduct half of one, so the high-pass corner
       would be half the plan's 0.46 Hz, and junctions on mid at 70 C
       could pull it below 0.2 Hz.
     - high
     - The element and replica are sized for the pair: the replica's
       element has W/L 30/1 against the element's 4/1, which sets f_c near
       0.45 Hz.
     - ``preamp_ac`` at every corner with the drawn junction areas (row
       highpass). The extracted netlist does not exist yet.
   * - V2
     - If the release had to recharge the gate reservoirs through the
       nA level shifts, the element would stay half on for hundreds of µs
       after done.
     - medium
     - Only the element's gate node is pulled to vss during init. The
       reservoir and the level shift keep their working voltage, so the
       gate returns by charge sharing within nanoseconds.
     - ``init_release`` (row init_step); ``startup``.
   * - V3
     - The residual allows only about 0.15 mV for the release step after
       the search's own 0.85 mV, and a half-size dummy need not split the
       charge evenly.
     - medium
     - Dummies sized by simulation at three corners; the fallback of
       searching with init open stays in reserve.
     - ``init_release`` (row init_step within ±0.2 mV at every corner).
       The 0.15 mV share is not a row yet; it comes with the residual,
       which needs the model.
   * - V4
     - With short windows one count is tens of mV at the transconductor
       input (24 mV at 35 µs, 48 mV at the 17.5 µs finally used), so the
       15 mV injected offset is well under one count. The search on
       transistors is decided mostly by phase, zero_mv can land anywhere
       within about one count, and a swapped pulse pair is not caught
       reliably.
     - high
     - The injected offset is 0.3 V, far outside the trim range, with
       windows of 5 µs (S1). The channel bench then shows the logic acting
       and a wrong sign, and the residual is left to the offset bench on
       the model.
     - ``channel`` (row channel_code and the code trajectory in its log).
       The planted swap has not been run.
   * - V5
     - The offset and model benches would give tens of mV if they ran the
       short build.
     - medium
     - Those benches must run the RTL's default (full) parameters against
       the model.
     - None yet: neither bench is built.
   * - V6
     - A user who ties vrgm to a quieter reference than vref loses the
       cancellation of reference ripple, about 46 dB at the input.
     - low
     - vrgm is tied to vref in the product top; only the channel bench
       drives it apart.
     - None: a rule for the top level.
   * - V7
     - At ff_hot the integrators fall below their threshold by the
       comparator's delay, so a trim bench that holds its outputs only at
       the threshold misses the lowest part of the range.
     - low
     - With the 0.25 V swing the converter bench reads the integrators'
       lowest level at 0.27, 0.29 and 0.31 V below vdd (ss_cold, tt,
       ff_hot), and the trim and transconductor benches hold their outputs
       down to vdd − 0.32 V.
     - ``trim`` (vdd, vdd − 0.16 and vdd − 0.32 V), ``gm_dc`` (vdd and
       vdd − 0.32 V) and ``ifc`` (row ifc_vmin).

Review of the second change
---------------------------

After the first cut ran at every corner, the plan was changed again: the
integrator swing is halved to 0.25 V on 2 pF, and the channel bench runs
from a resistive supply. The changed plan was read once more, from the
specification and the plan only, by hand from the kit's model cards and
the first cut's figures. That reading did not check whether the reset
switch recharges 2 pF within 50 ns at ss_cold, the size of supply and
cascode-gate kicks, the pair's body effect, or CPU time at ss_cold and
ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - S1
     - A 15 mV injected offset gives about 18 kHz of rate difference, 0.07
       of a count in a 4 µs window, so the short search holds code 32 and
       a swapped pulse pair or reversed trim bus ends the same way.
     - high
     - About 0.3 V at the transconductor's reference during calibration
       with windows of about 5 µs, so the code walks 32, 48, 56, 60, 62
       and 63; the offset is removed after done.
     - ``channel`` at every corner (row channel_code and the code after
       every window in its log). The injected offset outweighs the DAC in
       every window, so the walk shows the sign of the pulse pair but not
       the order of the trim bus; the code-63 zero that the bench prints
       (zero_gm_mv, about −25 mV at every corner) shows the DAC's sign.
       ``polarity`` at every corner (row chan_polarity) holds the channel
       core as in calibration at codes 48 and 15, so both a swapped pulse
       pair and a reversed trim bus change the sign of its figure; the
       planted swap of pulse_p and pulse_n in the channel top fails it.
   * - S2
     - With a loop crossover near 25 kHz and about 15 µs a level, +4 mV
       reads about 10% short and −4 mV after +4 mV about 20% short, so
       the gain comes out about 15% low.
     - high
     - The gain comes from +4 mV and −4 mV, each held 30 µs and read from
       the pulse periods of its last 8 µs, after a 0 mV level right after
       done.
     - ``channel`` (rows channel_typ at tt and channel at every corner).
   * - S3
     - A floor of 4 U_t a device does not hold Gm to 1%. The tail needs
       9.5 U_t at the bottom of the range and the pair 6 U_t at the top,
       which at ff, 70 C and 1.65 V leaves 0 to 90 mV.
     - medium
     - The pair's wells sit on its gates, the tails are cascoded, and the
       output cascodes take their gates from the inputs, so the pair's
       drain follows its source. For a cascoded tail the floor applies to
       the whole stack (10.3 U_t, from the kit's models at ss_cold); the
       pair keeps 6 U_t and the cascode 4 U_t.
     - ``gm_dc`` at every corner (rows gm_flat, gm_tail_floor,
       gm_pair_floor, gm_cascode_floor and gm_headroom). gm_flat is met
       at every corner; the tail stack keeps 8.3 U_t at ss_cold and is
       listed. The crossing is in the crossing runs.
   * - S4
     - Against a 0.25 V swing each mV of threshold difference is 0.4% of
       rate, and the first-cut comparators give about 3.5 mV σ.
     - low
     - The comparator's input pair is 45 µm² a device, but its PMOS loads
       leave it at about 1.4 mV σ; larger loads slow it past the rate row.
       b_ifa and b_ifb come from four common-centroid units each, and the
       thresholds from res_xhigh_po_0p69 dividers.
     - ``offset`` (paths_mv, 20 samples at every corner): the rate
       difference is about 0.9% (σ) of the rate, 6.2 to 8.5 mV at the
       transconductor input, against the 0.4% planned (failure note
       "Offset before trim: twice the planned spread").
   * - S5
     - The short is a shunt of a few kΩ against the 10 kΩ electrode, so
       part of the electrode voltage is stored on C_A during calibration,
       and the later −4 mV drives the output past its swing.
     - high
     - C_A's bottom plates sit on an inner node. A series switch opens
       the electrode from it during calibration while a second switch holds
       it at vref. The channel bench also keeps the electrode at vref
       through calibration.
     - ``preamp_release`` at every corner (row release_peak: electrode at
       +4 mV through calibration and −4 mV after, output within 0.45 V of
       vref), and ``channel`` (row channel_amp_peak).

Review of the third change
--------------------------

The transistor runs changed the plan once more: the transconductor's pair
has its wells on its gates, the converter's dead time and comparator
offset grew, and the element was resized to rings that can be drawn. These
changes (doc/plan_changes.md) were read by one reviewer with only the
specification, the plan and that list, working by hand and with short
operating points of the kit's models. T1 to T10 are that reading. F1 to F3
came from the transistor and layout runs themselves. The reading did not
check the OTA and replica schematics, the DAC's differential error, the
calibration RTL, CPU time or the level shifts' drive.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - T1
     - The native output cascode's gate-source voltage spans about 0.22 V
       over the corners, so at ff, 70 C and 1.65 V the cascode keeps about
       1.6 U_t at the top of the range.
     - high
     - Not fixed. A cascode gate from a replica of tail, pair and cascode
       is the reviewer's fix.
     - ``make crossings`` (gm_dc at ff_hot_1v65: cascode 2.26 U_t against
       4, Gm still within 0.77%); listed under crossings.
   * - T2
     - At ss_cold the pair's source sits about 0.20 V above vss at the
       bottom of the range, short of the tail stack's floor.
     - medium
     - Not fixed: about 50 mV more below the input range is needed.
     - ``gm_dc`` (row gm_tail_floor, 8.3 U_t at ss_cold, listed; gm_flat
       met).
   * - T3
     - From the sheet resistance alone 345 µm of res_xhigh_po_0p35 is
       about 2 MΩ, and a larger Gm brings the pulse spacing at the fast,
       low-supply crossing near the synchroniser's 0.75 µs.
     - medium
     - The resistor's value in the comments is the one ngspice gives at
       tt (Gm 0.751 µS). The pulse spacing is not checked.
     - ``gm_dc`` and ``trim`` print Gm and the trim range; no bench prints
       the shortest pulse spacing yet.
   * - T4
     - With a conversion gain near 95 Hz/µV (about 78 at ss_cold), one
       count in a 3 ms window is 0.35 to 0.46 mV at the transconductor
       input, which with the half step leaves little of the 1 mV residual.
     - low
     - The gain per corner comes from the channel bench; the search's
       residual comes with the model.
     - ``channel`` (gain per corner); ``offset`` (row residual, the
       model's calibration over 20 samples at every corner, with 100 ms
       final windows).
   * - T5
     - The larger comparator offset breaks the converter's 3 mV line of
       the offset budget.
     - low
     - Not fixed (see S4); the trim covers the spread.
     - ``offset`` (paths_mv and untrimmed_mv over 20 samples at every
       corner).
   * - T6
     - The resized element puts a larger diffusion on x, and the drains
       joined at mid sit in x's well with trench sidewall. At 70 C their
       junctions are several times the element's conductance, so the
       output in use differs from the calibrated one by several times the
       OTA's offset.
     - high
     - Partly fixed. mid now faces off gates instead of trench (U1), and
       x touches trench only at the ends of its strips; at ff_hot the
       difference is still up to 0.74 mV. The plan's second calibration
       pass with init open would need about a second.
     - ``offset`` (row init_diff: met at tt and ss_cold, 12 of 20 samples
       outside ±0.2 mV at ff_hot, listed).
   * - T7
     - Ring gates turn poly by 90° on diffusion, which the kit's rule
       poly.11 forbids; the kit's KLayout deck does not check it.
     - high
     - Fixed by a change to the plan: each element device is two straight
       fingers with its dummy between them, so x touches trench only at
       the ends of its strips (1.1 µm in all, carried in the schematic).
     - ``signoff/lade_preamp.toml`` drc (Magic and KLayout, no marker) and
       lvs; the change's own review below (U rows).
   * - T8
     - With the transconductor's larger input capacitance the
       preamplifier's loop time constant is about 7.6 µs at tt, so 30 µs
       levels read the gain 3 to 5% low.
     - medium
     - Not fixed: longer levels cost CPU time in the channel bench.
     - ``channel`` (listed as channel_settling).
   * - T9
     - When short opens, the out-side device's channel charge lands on
       mid, and part of what its dummy does not cancel reaches x.
     - medium
     - The dummy on mid was sized by the release step at three corners.
     - ``init_release`` (row init_step) and ``preamp_release``.
   * - T10
     - Each DTMOS source junction is the emitter of a vertical npn, which
       the FET model leaves out.
     - low
     - None possible in ngspice; the datasheet states it.
     - None.
   * - F1
     - With the 4/1 element, the supply ramp at ss_cold left the
       preamplifier stuck with its output about 0.58 V below vref while
       init was closed; the start-up row still passed, because it only
       asked that the output stop moving.
     - high
     - The resized element's out-side device is five times wider and
       starts the loop at every corner; the start-up bench now checks the
       output's level.
     - ``startup`` (row startup_level) and the start-up window of
       ``make crossings``.
   * - F2
     - Near zero input the two paths' rate difference moves by about
       0.8 kHz, most of a code step, with their starting phase: they pull
       each other through the blocks they share.
     - medium
     - Not fixed; the coupling path is not isolated.
     - ``phase_scan`` (row phase_lock, listed); ``make pathdrift``.
   * - F3
     - Magic writes a node's junction area twice for a device whose source
       and drain are both on it, so the extracted charge dummies double x's
       junction and put mid's into the out well.
     - medium
     - Fixed: each dummy now lies between two nodes (x and the strip it
       joins to x), and the preamplifier takes its layout key in the
       channel configuration.
     - Every preamplifier row of ``signoff/lade.toml`` on the extracted
       core (pr_forward among them).


Review of the fourth change
---------------------------

The kit forbids bent gates, so the element was redrawn with straight
fingers and its dummy between them (doc/plan_changes.md, the section on
the pseudo-resistor drawn with straight gates). One reviewer read only the
specification, the plan and that list, and worked the cases by hand and
with short runs of the kit's pfet_01v8 model cards at 70 C. U1 to U4 are
that reading. The reading did not check the timing of the release charge
against the dummy's drive, start-up beyond the init resistance, or supply
coupling through the dummy's gate capacitance on x, and it ran no DRC or
extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - U1
     - The x side's outer strips (mid, 11.5 µm² in the vref well) lie on
       trench along their whole length and shunt mid to vref with about
       66 pS at ff, 70 C, which pulls the high-pass corner down at ff_hot.
     - high
     - Fixed: each of these strips faces an off gate on vdd (19.23/0.5)
       with a vref strip beyond it, so mid touches trench only at its
       ends. With the replicas back at 110/1 and 55/1 the high-pass corner
       of the extracted core is 0.54, 0.36 and 0.77 Hz at tt, ss_cold and
       ff_hot (CI run at 9e0aa79).
     - ``preamp_ac`` (row highpass) on the extracted core at three
       corners; ``signoff/lade_preamp.toml`` (row core_highpass).
   * - U2
     - With init open the output sits at (1 + g_j/g) times the OTA's
       offset, with init closed at once that offset. At ff_hot the ends of
       x's strips alone give about 1.2 pS against the element's 2 to 4 pS,
       so the offset in use is not the one calibrated.
     - high
     - The final pair is now counted in use after a 1 s wait (W1), so the
       calibration trims the offset in use; a straight-gate x cannot lose
       its strip ends, and the calibration time row reports what the wait
       costs.
     - ``offset`` (row init_diff, listed at ff_hot; row residual, judged in
       use).
   * - U3
     - With mid shunted to vref, a step of +0.4 V at the output recovers
       6 to 18 times slower than one of -0.4 V at ff_hot, so a sustained
       swing rectifies.
     - medium
     - Reduced with U1's fix; the element's current reaching x is bounded
       for both signs.
     - ``pr_iv`` (row pr_current at ff_hot) and ``make overload``.
   * - U4
     - x and the strip joined to it border about 77 µm of gate edge, whose
       junction current the kit does not model, so about 2 pS at 70 C is a
       floor.
     - low
     - None possible in simulation; the datasheet states the edge length.
     - Datasheet, section on what the simulations do not contain.


Review of the drawn core and of the calibration ahead
-----------------------------------------------------

With every block at three corners and the preamplifier drawn, one
reviewer read the specification, the plan, the calibration RTL and the
offset records and worked the calibration through with a script of the
search and Icarus runs of the RTL. Three further readings measured the
design itself: the two paths' phase pull (a scan of starting phases at
code 31, tt), the drawn core with its extraction, and a run of the main
make target with the datasheet in hand. W1 to W8 are those findings. The
plan was then changed (final decisions in use, a window timeout, the
neighbour from the chosen code's own window, the model bench from the
transconductor input, a CPU budget) and read once more by one fresh
reviewer with the specification and the plan, working the change with
short calculations and a Monte Carlo of the sequence; X1 to X5 are that
reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - W1
     - The residual adds the init difference (up to +0.74 mV at ff_hot)
       to half the widest DAC step and one count of the final window, so
       a model that calibrates and is judged with init closed passes
       while the chip fails.
     - high
     - lade_cal takes the final pair in use: after the search init opens,
       the logic waits HP_WAIT clocks (4e6, 1 s), then counts the chosen
       code and its neighbour with init open and short still asserted.
     - ``offset`` (row residual, judged in use over 20 samples at every
       corner, with residual_closed_mv printed beside it, the residual at
       the code nearest the init-closed zero); ``logic`` (cases whose zero
       moves by 0.8 of a code when init opens, either way).
   * - W2
     - The neighbour came from the last step that moved the code, so the
       code just left, often the nearest, was never compared.
     - high
     - The neighbour lies on the side that the chosen code's own first
       final window points to; a zero count, or the end of the range,
       keeps the chosen code and skips the second window.
     - ``logic``: every search case is judged against the nearest code,
       unless the zero lies within one count of a final window of the
       midpoint; the final-pair cases over 100 ms windows; the planted
       fault tests/faults/neighbour_wrong_side.patch fails the bench.
   * - W3
     - The two paths pull each other's phase: at code 31, tt, six
       starting phases gave rate differences from −2.94 to −1.62 kHz, a
       lock of about ±0.66 kHz, 0.6 of a code step.
     - high
     - The model carries an Adler term of half-width K (parameter
       coupling). Cutting the coupling in the circuits is not done yet.
     - ``phase_scan`` at every corner (row phase_lock, listed as missed:
       1.53, 2.32 and 1.67 kHz, one to three code steps); ``make
       deadband`` for the model's dead band (28 µV at tt). The offset
       bench's model takes the corner's pull from benches/phase_pull.inc,
       because a scan of every sample costs minutes, and the phase scan's
       row phase_pull_bound fails if it measures more; the residual then
       misses at ss_cold (listed, residual record).
   * - W4
     - The model row's chain through the preamplifier needs about 54 µs a
       level to settle, and a mis-sized DAC unit cannot fail error_pct,
       because the model re-extracts each code from the same DAC.
     - high
     - The model bench runs lade_chan_back from the transconductor input
       and takes the preamplifier's gain from its own .ac; the planted
       circuit fault reverses the trim bus in lade_chan_back, which the
       chain sees and the block runs do not.
     - ``model`` at every corner (row model); the fault
       tests/faults/trim_bus_reversed.patch; the CPU total that
       ``.ci/run`` prints.
   * - W5
     - A stopped pulse_p hung the logic in ARM with init and short
       asserted.
     - medium
     - ARM opens a window after one window length without a pulse_p
       edge.
     - ``logic``: pulse_p and pulse_n each stopped in ARM, in the search,
       in the wait and in each final window, every case requiring done.
   * - W6
     - Moving the chip's ground against vref and the electrode reads 51 to
       56 dB on the extracted core, against 60 dB.
     - medium
     - Not fixed yet.
     - None yet: psrr moves vdd alone.
   * - W7
     - Magic's extraction puts about 42 fF of met4-to-met3 overlap across
       each MIM unit, which capm shields in silicon, so the high-pass
       corner reads about 5% low.
     - low
     - Not done yet.
     - None yet: the one-unit test cell is not extracted.
   * - W8
     - The drawn OTA's mirror and cascodes are not common-centroid, the
       replicas sit far from their elements, ports end inside the cell,
       x is open from above and init and short have no antenna diode.
     - medium
     - Not done yet.
     - None yet.
   * - X1
     - With init open the preamplifier's noise reaches the transconductor
       100 times larger (about 0.26 mVrms in 1 to 200 Hz), and mains
       pickup too, so 3 ms final windows fail a 20-sample row about 3% of
       the time.
     - high
     - Final windows of 100 ms (FINAL_WINDOW = 400000), five 50 Hz and
       six 60 Hz periods. The offset bench draws each sample's noise from
       its own .noise spectrum in use (flicker included, shaped by the
       high-pass) with a seed of its corner and sample.
     - ``offset`` (row residual with that noise); ``logic`` (50 and 60 Hz
       ripple cases over production windows).
   * - X2
     - With init open any part of the electrode's voltage on C_A's plate
       reaches the decision 100 times larger.
     - high
     - short is a series switch, open from reset until done, with the
       plate held at vref behind it.
     - ``short_hold`` at every corner (row short_hold: the output's
       movement at the transconductor input with a 4 mV, 10 Hz sine on
       the electrode, init open and short asserted).
   * - X3
     - A 1 s wait is 4e6 clocks, which the logic and offset benches cannot
       afford case by case.
     - high
     - Those benches run a build with a 4096-clock wait, and when init
       opens the model moves its output as far as the production wait
       would (hp_skip_s, see Z5), rather than running a faster high-pass.
       The final windows keep their 100 ms, so the noise keeps its
       spectrum rather than being scaled with the wait. One logic case
       runs the production build.
       The model runs in Verilator, about 20 times faster than Icarus;
       three logic cases run in both and must agree.
     - ``logic`` (the production case, and its CPU time in the log);
       ``offset``; the CPU total that ``.ci/run`` prints.
   * - X4
     - A window still closed only on a pulse_p edge, so a pulse_p that
       stopped inside a window hung the logic.
     - medium
     - A window closes on the first pulse_p edge after its length, or
       TIMEOUT (16) clocks later without one.
     - ``logic`` (the stopped-stream cases of W5).
   * - X5
     - With the model's noise on, the exact check fails a correct RTL in 9
       to 14% of runs.
     - medium
     - The logic bench runs the model without noise and keeps the exact
       check; four noisy cases ask only for one of the two codes around
       the zero and for done.
     - ``logic`` (cases and failures as printed).

The logic bench also found a fault of its own: at the ss_cold count slope
the plan's 0.1 ms top window held one count for 16 codes, and a count
read through the synchroniser is off by up to 1.25, so a zero 17.5 codes
away read as none and was never reached. The search windows are now 1, 1,
1, 1.5 and 3 ms (failure note "logic: the search lost codes at the
ss_cold count slope").


Review of the changed calibration
---------------------------------

The search windows, the release order, the short builds, the model runs
in Verilator and the channel's back end (doc/plan_changes.md, the sections
of those names) were read by one fresh reviewer with only the
specification and the plan, who worked every count reading of the search
and the final pair on a grid of zero positions with short scripts. Z1 to
Z9 are that reading. The reviewer did not read the RTL, the benches or the
records.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - Z1
     - The out-side gate of the element is released only once short is,
       so during the final pair the element is the x-side device alone,
       with twice the conductance it has after done, and the share of the
       OTA offset that reaches the output is about half its value in use.
       At ff_hot with a 1.0 mV OTA offset the final pair keeps code 40 and
       the zero after done lies at 40.91 (0.77 mV).
     - high
     - The offset bench measures the output in the final pair's state
       (init open, short asserted) as well, the model holds that level
       during the final pair and the residual is judged after done. The
       release of the out-side gate with init is not made yet.
     - ``offset`` (row residual, judged after done).
   * - Z2
     - A search window whose true count is within 0.25 of zero can read
       the opposite sign, and with the init difference the zero in use can
       then lie beyond the chosen code's neighbour: zero 56.39, +0.87 of a
       code in use, kept 56 against 57.26 (1.07 mV).
     - high
     - The final stage steps on while a neighbour's count keeps the sign
       and shrinks, up to two more windows (EXTRA_STEPS).
     - ``logic`` (the case "beyond the pair" at eight phases of pulse_n).
   * - Z3
     - In the channel bench's 5 µs windows the 0.3 V offset holds 1.01 to
       1.23 counts at ss_cold, below the synchroniser's error of 1.25, so
       a window can read zero and skip its step.
     - medium
     - The channel build's windows are 28 clocks (7 µs), at least 1.42
       counts; its waits are 16 clocks, so done still comes before the
       bench removes the offset.
     - ``channel`` at every corner (row channel_code, the code after every
       window in its log; row channel_done).
   * - Z4
     - The neighbour of code 63 with the zero above it is code 64.
     - medium
     - No fault in the RTL: at either end of the range the neighbour
       window is skipped and the code stands.
     - ``logic`` (the search cases with the zero beyond either end, and
       the cases far beyond the range).
   * - Z5
     - A short-wait build with a faster high-pass settles fully, while the
       production wait of 1 s is only 1.3 time constants at a 0.2 Hz
       corner, so 27% of the init difference is still there in the final
       windows.
     - medium
     - The model no longer speeds up its high-pass: when init opens it
       moves the output as far as the production wait would (hp_skip_s),
       and settles at the corner's own fhp after that. Mains ripple is
       added after the high-pass.
     - ``offset`` and ``logic`` (the short-wait cases).
   * - Z6
     - Verilator's and Icarus's random generators differ, so noisy cases
       cannot match between the two.
     - medium
     - No fault in the benches: the model's noise is a list of samples in
       its parameter file, and the three cases run in both simulators are
       noise-free.
     - ``logic`` (the Icarus cases).
   * - Z7
     - A tolerance of one count about the midpoint is tighter than two
       windows, each off by up to 1.25 counts, can resolve.
     - low
     - The logic bench accepts the other code of the pair only when the
       two codes' counts lie within 2.5 counts of each other.
     - ``logic``.
   * - Z8
     - At 10 s of CPU a simulated µs the channel bench needs about 26 CPU
       minutes a corner.
     - medium
     - No fault as measured: the channel bench took about 12 minutes at
       tt on a loaded machine; CI's CPU total is printed at its end.
     - ``.ci/run`` (CPU total).
   * - Z9
     - The calibration time could be read from a short-wait build.
     - low
     - cal_time_ms comes from the production build.
     - ``model`` (row cal_time).
