Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it. This table
keeps each fault they could show, the fix that went into the plan, and the bench
or run that covers it now. A row whose test is not built yet says so. The closed-loop
rows of the regulation, efficiency and system benches run through in CI at every
corner. A whole search on transistors takes hours, so CI runs only its first 20 us,
``make search`` runs it once outside CI (``search_typical.md``), and its row stays open
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow (1.08 V, 0 C, code 4) the DAC tree gates see about 0.56 V of
       drive, so the tree is 0.5 to 2 Mohm, and comparator kickback on the
       reference moves regulation by tens of mV.
     - Serious
     - Long-channel tree devices sized for 100 kohm or less at slow, 0.58 V;
       2 pF of cap_cmim on the tree output; kickback taken as Q/C from a
       comparator run.
     - Row ``dac_tree`` (bench ``dac``) at every corner; ``vout_codes_corners``
       at slow; the offset bench prints the kickback charge.
   * - R2
     - The model would take the one-shot's T_HS, but the switch conducts for
       longer, and energy goes as the square of that time (up to 21 % off).
     - Serious
     - The model takes the effective on-time L I_pk/(VIN - VOUT) from a
       power_stage run driven by oneshot_hs.
     - Row ``stage_on_time`` prints the effective on-time at every corner. The
       model and ``model_epulse`` are not built yet (pending).
   * - R3
     - A fixed LS_CODE reverses the coil current at 580 mV and 1.5 V, so
       adjacent codes differ by 4.1 % in energy per pulse.
     - Serious
     - The search and the epulse bench use the tracking code; E_pulse is
       integrated until the coil current returns to zero.
     - Row ``epulse_step`` at every corner with the tracking code. The
       datasheet table of both codes against VIN is not built yet (pending).
   * - R4
     - The switch node rings with the coil for microseconds after LS turns
       off, so the next pulse starts from up to 0.3 mA.
     - Serious
     - A damping switch (sg13_hv with rppd, about 1 kohm) from LX to VOUT,
       closed from LS turn-off to the next HS command.
     - Row ``stage_restart_current`` (bench ``stage``); ``epulse_step``.
   * - R5
     - A window can open before VOUT is in regulation, where the ring and
       shifter barely run, and the handshake then hangs.
     - Serious
     - A window opens only after one no-fire decision at the new code and 4
       more pulses; four-phase handshake; an unacknowledged window is dropped
       after 4096 CLK_BUCK cycles and retried, with LOCK low.
     - Rows ``system_startup`` and ``system_count`` from an empty output at
       every corner. The logic bench cases (a step up, CLK_DIG stopped) are not
       built yet (pending).
   * - R6
     - An sg13_hv drive chain on VDD leaves about 6 ns of body-diode
       conduction at slow, and efficiency falls to about 58 %.
     - Serious
     - HS-off sense and LS driver chain in sg13_lv after an sg13_hv input
       stage; break-before-make on the HS gate itself.
     - Row ``stage_dead_time`` at every corner; ``efficiency`` at slow.
   * - R7
     - Quiescent power read over 1 ms depends on whether a refresh pulse falls
       in it, and an unaligned efficiency window is off by about 3 points.
     - Serious
     - Efficiency over a window from one pulse to the Nth; quiescent power as
       whole idle clock cycles plus the refresh term, both printed.
     - Rows ``efficiency`` and ``quiescent``.
   * - R8
     - The transistor search, the system bench, slow offset ramps and the
       faults would take 150 to 250 CPU-minutes.
     - Serious
     - Search from the settled 580 mV point; a ring of few stages; offset by
       bisection; faults on block benches; a measured CPU table.
     - The CPU table in ``cpu_time.rst`` and the CI wall time.
   * - R9
     - A TCODE step inside a test-mode window stops pulses while the ring
       counts, so the count is 19 % high and LOCK rises on it.
     - Moderate
     - TCODE changes and TEST entry abort the window and clear LOCK; TCODE is
       taken once stable for two cycles; WIN4 is latched at window open.
     - In the logic (``rtl/rovmep_test.sv``, ``rtl/rovmep_window.sv``). The
       Icarus test ``tests/test_logic_lock.py`` steps TCODE inside an open
       4-pulse window: the window is dropped, LOCK stays low, and the next
       capture comes from a window opened at the new code, with 60 counts.
       With the abort taken out of the window logic the test fails. The
       model's logic bench cases are not built yet (pending).
   * - R10
     - With rppd and cap_cmim the fast corner still gives T_HS near 16 ns, so
       efficiency at fast is only 71 to 72 %.
     - Moderate
     - One-shot timing from rppd and cap_cmim; switches sized at fast.
     - Row ``stage_on_time`` at fast reads 19.43 ns and ``stage_efficiency``
       82.98 % (CI rehearsal of eb6acf8); the drawn one-shot gives 19.88 ns
       and 82.94 % (``signoff sim`` of the stage bench at fast with the
       extracted cell). Row ``efficiency`` at fast still stops (pending).
       The crossed corners move T_HS to 15.9 and 28.0 ns (pending,
       ``crossed_corners.md``).
   * - R11
     - Small comparator devices give 4.4 mV offset sigma at fast and 0.44 V.
     - Moderate
     - Input pair about 4 um2 and latch devices sized for about 2.5 mV; the
       comparator's 200 nW carried in the quiescent budget.
     - Row ``comparator_offset`` at fast; ``quiescent``.

Second review
-------------

A second reading of the plan and the specification found four more cases. Nothing
was simulated for them at the time; each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A thin-oxide HS-off sense gate on the HS gate sees VIN (up to 2.5 V)
       for the life of the part.
     - Serious
     - Every device whose terminals reach VIN or the HS gate is sg13_hv,
       including the sense input, which is an sg13_hv inverter on VDD ahead of
       the sg13_lv chain.
     - ``circuits/power_stage.sp`` (read for device types); dead time on
       ``stage_dead_time``.
   * - S2
     - RING_OUT was offered to the core as its clock, but it stops while the
       search is locked, for about 65 ms at a time.
     - Moderate
     - RING_OUT is defined as a gated measurement clock that runs only while
       RING_EN is high; the core needs its own continuous clock on VOUT.
     - Pin table of the README.
   * - S3
     - With VIN present and VDD down, the level-up shifter's state is
       undefined, and the HS switch may connect VIN to VOUT.
     - Serious
     - A long sg13_hv pull-down on VIN holds the shifter, and so the HS gate,
       in the off state until VDD drives it.
     - Row ``powerup_vout`` (bench ``powerup``: VDD ramped up and down with VIN
       present, VOUT must stay below 100 mV).
   * - S4
     - LOCK stays high in test mode after the count is shifted out, or after
       WIN4 changes, so a second read returns residue or a stale count.
     - Moderate
     - LOCK falls when shifting starts and on any WIN4 change, and rises again
       only on the capture of a settled window that opened with the present
       WIN4 and ended with SHIFT low.
     - In the logic (``rtl/rovmep_test.sv``). The logic bench case is not
       built yet (pending).

Review of the first cut
-----------------------

The netlists, benches and logic of the first cut were read, and their closed-loop stops
reproduced, before corners or layout. Each case below names the run that shows it.
Runs named ``hL`` are ``signoff sim`` runs at typical with the configuration's options
(``method=gear reltol=3e-4 chgtol=1e-16``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N0
     - Every closed-loop bench stopped with "timestep too small". In the low-side
       replay (125 pulses at each code, typical) 6 of 8 runs stopped at the
       one-shot detector thresholds and at high-side turn-on.
     - Serious
     - ``chgtol=1e-16`` holds the step on nodes of a few fF, and the one-shots'
       latch and detector nodes carry wire estimates. The second cause was the
       bench clock: ngspice's PULSE source dropped the end-of-rise breakpoint at
       some edges, so the first step after such an edge spanned it, Newton went
       far off, and the kit's junction model returned NaN. Every long periodic
       source is now a repeating PWL whose period starts mid-way through the low
       phase (``failures/switch-edge-timestep.md``).
     - Row ``replay_ls_stops``: 0 stops at all 8 codes. The ``replay_cmp``
       rows: 1000 decisions with no stop (CI rehearsal of eb6acf8).
   * - N1
     - The comparator's latch outputs carried unequal loads, a dummy gate on
       fire_out against a NOR input with its channel on an inner node on
       hold_out. The mean offset was +7.1 mV, and VOUT sat about 4 mV below
       each code.
     - Serious
     - A mirror of the FIRE NOR, driven by reset_n and fire_out, gives both
       latch outputs the same inner-node input and both inverters the same
       load.
     - Row ``comparator_offset_mean`` met: +0.34 to +0.50 mV at typical with the
       dac cell as reference. Row ``vout_codes_corners`` met, -0.46 to +3.20 mV
       over the corners (CI rehearsal of eb6acf8).
   * - N2
     - The offset bench held the reference on 100 kohm and 1 pF, so its kickback
       step was twice the loop's.
     - Moderate
     - The offset bench drives the comparator's reference from the dac cell at
       the nearest code, in one transient per run. On the same 4 samples at
       typical, 0.51 V, it read 0.86 to 0.92 mV lower than the RC reference.
     - Rows ``comparator_offset`` and ``comparator_offset_mean``
       (``failures/comparator-offset-reference.md``).
   * - N3
     - The efficiency figure left out the energy stored on the 47 nF between the
       window's two pulses, and the slow run held too few pulses.
     - Moderate
     - The post script adds 1/2 C (V_end^2 - V_start^2) with C read from the
       board's capacitor in the deck. The bench runs low-side codes 2 and 3 in one
       transient, each over a window of 4 whole periods after two lead-in pulses,
       and ends by pulse count.
     - ``tests/test_efficiency.py``; row ``efficiency``: 82.21 % at typical and
       81.55 % at slow (CI rehearsal of eb6acf8); fast still stops on a clock
       edge (pending).
   * - N4
     - The low-side one-shot armed from HSP, so a runt HSP gave a full low-side
       time from zero current (-3.4 mA at typical).
     - Serious
     - The one-shot arms from HSON, the sensed HS conduction qualified by a
       minimum on-time.
     - Row ``stage_runt_low_side``: no LSP after a 2 ns runt at any corner.
   * - N5
     - At fast the LS switch turned on with LX still at 1.8 V.
     - Moderate
     - The LS enable also waits for LX to fall (thick-oxide devices gated by LX).
     - Row ``stage_ls_turn_on``: LX at LS turn-on -0.46, -0.50 and -0.46 V.
   * - N6
     - 18.2 pJ of stage loss per pulse at typical against a 12 pJ budget.
     - Moderate
     - Stage efficiency is above 80 % at every corner (83.8, 81.9 and 83.0 %),
       and halving or widening either switch by half moved it by under 2.5
       points, so the switches keep their sizes.
     - Row ``stage_efficiency``.
   * - N7
     - The DAC output recovers with about 27 us after a code step.
     - Moderate
     - The dac bench prints the VREF error at the earliest instant that the
       settling rule lets a window open: -2.00 and +2.87 mV at typical after a
       step up and down, -2.53 and +4.02 mV at slow, -1.81 and +1.78 mV at fast.
       These are upper bounds, because VOUT's own climb delays the window.
     - Bench ``dac`` (figures ``vref_step_up_mv`` and ``vref_step_down_mv``).
   * - N8
     - Unselected low-side timing capacitors floated and were kicked below VSS at
       every ramp reset.
     - Minor
     - An unselected capacitor is shorted to the ramp.
     - ``circuits/oneshot_ls.sp``; the low-side time of the stage bench.
   * - N9
     - A 4-pulse window carries up to 2.7 % from the ripple phase, more than the
       load's step between adjacent codes near its minimum.
     - Moderate
     - The search bench prints each decision with both counts. The load bench
       at typical gives 2.2393 pJ at 500 mV and 2.2463 pJ at 520 mV, 0.3 % apart,
       so a decision there follows the ripple phase. The model bench is to judge
       decisions against the swept minimum.
     - Bench ``search`` through ``make search`` (``search_typical.md``); the
       model rows ``search_settles`` and ``search_energy_stretch`` are not built
       yet (pending).
   * - N10
     - Every register of the logic was clocked on every cycle: 161 flip-flops,
       138 of them on CLK_BUCK, none gated. The logic_power bench reads 10.9 uW
       locked and idle on that logic, against the controller's 350 nW.
     - Serious
     - Kit clock gates (sg13g2_lgcp_1) for each register group. Locked and idle,
       only the root gate sees CLK_BUCK and it passes only after pulse
       decisions, which the repeat timer counts, so the repeat interval is
       2^16 pulses. TEST wakes the gates directly. The CLK_DIG counter is gated
       outside the handshake. With the core power-gated (N18) the locked logic
       reads 102.4 nW, still over the own 100 nW limit
       (``failures/logic-idle-power.md``).
     - Own row ``logic_idle_power`` (bench ``logic_power``, pending); Icarus
       test ``clock_gating_tb``.
   * - N11
     - Raw counts were compared, but the pulse energy rises as VOUT falls, so a
       load with twice the bench load's leakage locked two codes below its
       minimum at 1.5 V.
     - Serious
     - The counter drops round(1024 (1 - E(7)/E(code))) ring edges in every 1024
       while the search counts, from a table on CODE and LS_CODE generated from
       epulse runs at typical (``rtl/rovmep_energy_table.sv``), so two codes'
       counts compare as cycles per unit of pulse energy. Test mode counts
       every edge.
     - Icarus test ``energy_weight_tb``, with counts at code 6 just under and
       just over the weighted threshold.
   * - N12
     - RING_EN and SHIFT_EN stayed high through the whole search and test mode,
       about 0.7 uW at 0.50 V.
     - Moderate
     - RING_EN and SHIFT_EN rise at the last settling pulse, one pulse interval
       before the window opens, and drop at the capture or once a dropped
       window's handshake is over. The bench load has its own ring on VOUT.
     - Icarus test ``ring_window_tb``; row ``load_mep`` with the load's own ring.
   * - N13
     - After a capture in normal mode the window returned to READY, so the next
       pulse opened a window that the search's restart then aborted.
     - Minor
     - After a capture the window waits for the search's restart in normal mode,
       and for a new no-fire decision in test mode.
     - Icarus test ``capture_hold_tb``.
   * - N14
     - The counter loaded 0 on the acknowledging edge, so each count was one
       short (88 against 89 ring edges in the system run).
     - Minor
     - The acknowledging edge counts as the first.
     - Icarus test ``count_exact_tb``, against the ring edges inside each window
       at both ends.
   * - N15
     - The system bench reached its 20-minute run limit at every corner, so no
       whole-circuit row was judged in CI. By hand at typical it took 120
       CPU-minutes, most of them with the ring running between windows, and
       ngspice lowers trtol from 7 to 1 for the whole circuit once a d_cosim
       device is present.
     - Serious
     - The ring runs only from the last settling pulse to the capture (N12).
       The deck keeps trtol at 7 (``set xtrtol=7``). Both ways on copies of the
       typical run folder of 25d8e7d: start-up 91.558 against 91.561 us, VOUT
       +0.32 against +0.26 mV, count 96 of 96 ring edges both ways, VOUT within
       0.06 mV at 5 to 150 us, 6,500 against 3,719 CPU-s (491,523 against
       260,110 steps). The bench's cap is twice its longest run.
     - Rows ``system_startup``, ``system_vout`` and ``system_count``, met at
       every corner in the CI rehearsal of 27e3b98 (61.0, 64.5 and 82.8
       CPU-minutes at typical, slow and fast); CPU time in ``cpu_time.rst``.
   * - N16
     - ``make sim``, the first command of the README, ran the search bench,
       which cannot finish.
     - Moderate
     - ``make sim`` runs the step bench: the closed loop at typical through a
       code step from 520 to 540 mV and back at 50 uA, and plots VOUT, the code
       and the HS pulses into ``build/sim/step.png``. On a fresh clone of
       a12c69d with an empty HOME it took 381 s, install included.
     - Bench ``step`` (no row; ``make sim``) and ``tests/test_step.py``.
   * - N17
     - On a loaded machine three efficiency runs reached the bench's 20-minute
       cap against a 13-minute quiet run, and the rehearsal ended in SIGNOFF
       FAIL.
     - Moderate
     - Every run ends by its own count of pulses, decisions or simulated time,
       and every bench states its cap beside it, at least twice its longest run
       in the CI rehearsal that the README names.
     - ``signoff/rovmep.toml``; ``cpu_time.rst``.
   * - N18
     - At fast the logic leaked 4.3 uW, and efficiency with it counted was 57.9 %.
     - Serious
     - Core power-gated behind a header switch; 27 flip-flops stay on VDD.
     - Row ``efficiency``: 71.99 % at fast (``failures/efficiency-logic-power.md``).
