Design review
=============

The plan of the macro was reviewed by working concrete cases through it by hand before any circuit was drawn, and a
second review later added three cases on power-up and wake-up. This table keeps what was found, how the design
answers it, and which run shows it. A run named here is a bench of the sign-off configuration (``signoff run
signoff/easematch.toml``); where a case is not yet covered by a run, the table says so and the item stands in the
pending list.

Serious faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A write or idle cycle after a search reopened every flag latch while the match lines sat precharged, so
       MATCH read all ones. A wordline phase made from CLK alone rewrote the latched row on every search.
     - Serious
     - The evaluate phase is CLK, SE, not WE and READY, and the write phase is CLK, WE and READY, both from the
       latched inputs (clock_phase).
     - search bench: write and idle cycles with changed ADDR, WDATA and KEY between searches; flags must hold and
       no unaddressed row may change (flags_correct, cells_wrong).
   * - A flag latch transparent during evaluate passed the precharged match line before the search lines rose,
       so a missing word pulsed 0, 1, 0 at each search.
     - Serious
     - A replica word with one digit always mismatched times a strobe, and the strobe clocks edge-triggered flag
       registers (match_timing, match_flag).
     - search bench: each flag may move only once per search (flag_glitches); mlmargin judges the match line at
       the strobe.
   * - The MATCH clamp fought a live output stage on power-down entry, and random flags fought the clamps on wake.
     - Serious
     - The clamp enable presets the flag registers and cuts the NOR2 output stage; the NMOS clamp only holds an
       undriven pin once VDDP is off.
     - wake bench: MATCH at 0 from WAKE rising to the first strobe and after WAKE falls; supply current during
       the clamp steps.
   * - A clock gate enabled by WAKE or a pending step stopped the sequencer before it saw WAKE fall, so the
       headers stayed on.
     - Serious
     - The gate is enabled by WAKE, either synchronizer flip-flop, or not asleep; asleep is set at the last
       power-down step (wake_seq).
     - wake bench: READY low, clamps on and headers off within a bound after WAKE falls (t_sleep_ns). The
       sequencer's own self-checking bench is not built yet (pending).
   * - A wake bench that wrote, slept for 100 ns and woke never started from 0 V on VDDP or a collapsed VSSA.
     - Serious
     - The wake and sleep benches start from the powered-down DC state with the pattern set by .ic, VDDP at 0 V
       and VSSA solved. WAKE turns on the weak header and the footer at once.
     - wake bench prints VDDP and VSSA at WAKE; sleep bench.
   * - Forcing a storage node for the butterfly pushed tens of microamperes into VSSA and moved its own bias;
       the default gmin held VSSA near 50 mV at the slow cold corner.
     - Serious
     - The retention bench solves the powered-down core with gmin at 1e-15 S and prints VSSA, then takes the
       butterfly on one word in a deck of its own, whose VSSA sits on a bench source at that value. The same
       sample seed serves both decks.
     - retention bench at ss_cold and ff_hot.

Smaller points
--------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Point
     - Answer and coverage
   * - CLK to the evaluate phase at 16 drivers takes about 1 ns at the slow corner with kit gates.
     - clock_phase is a custom cell; search_time is measured at every corner by the search bench.
   * - CLK low time was unbounded.
     - The pin table asks for at least 4 ns high and 4 ns low. The search bench runs at 100 MHz, its last nine
       searches with 6 ns high and 4 ns low; the wake bench wakes the macro at 70 MHz with 4 ns high.
   * - The energy budget missed the 31 input latches.
     - The energy bench simulates the whole macro, latches included.
   * - Source bias does not reduce the leakage of an off PMOS.
     - The cell pull-ups are pfet_01v8_hvt; sleep bench at ff_hot.
   * - READY in the input stage and READY from the sequencer change on the same CLK edge.
     - Not shown to fail; the wake bench at ff_hot is where it would show.

Second review: power-up and wake-up cases
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Input latches have no reset and can power up holding WE and READY at 1 while CLK is high during the weak
       step, so the write phase opens a wordline against its clamp and may overwrite a retained row.
     - Serious
     - The READY latch is a resettable latch (sky130_fd_sc_hd__dlrtn_1) cleared while the clamp enable is high,
       so neither phase can open until the clamps release.
     - wake_latched bench: the wake run with the WE, SE and READY latches started at 1, CLK at 10 MHz and WAKE
       just after a rising edge; bits_kept, and the peak of the write phase (wake_latched_no_write, at most half
       of VDD). At ss_cold the clear takes hold only once VDDP has risen part way, so the write phase still
       rises to about 38 % of VDD before it is pulled down.
   * - A WAKE pulse that covers two clock edges sets both synchronizer flip-flops and then stops the clock, so a
       later wake-up skips the weak step.
     - Serious
     - The sequencer clock, the footer and the weak header are enabled by WAKE, either synchronizer flip-flop or
       not asleep, and a started wake-up always completes before power-down begins.
     - An Icarus run of the RTL with WAKE pulses of 3, 8, 15 and 18 ns at 100 MHz, then a wake-up just before
       an edge (tests/test_wake_seq.py, which also catches the old clock gate planted in a copy). The sequencer's
       own self-checking bench on its gate netlist is not built yet (pending).
   * - Flag registers cleared to the match code by the clamp enable drive all 16 MATCH pins high from READY to
       the first search.
     - Serious
     - The clamp enable presets the flag registers to the mismatch code.
     - wake bench: MATCH must stay at 0 from WAKE rising to the first search's strobe (match_early_flags).

Review of Release 0.1
---------------------

The review of the first release worked cases that its benches left out. Each row names the run that covers the
repair. A run named "signoff sim, DATE" is ``signoff sim signoff/easematch.toml BENCH --corner C`` on the revision
that this table describes, with the extracted word in the array; "CI" is the sign-off run named under Results in
the README.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One CI run took about 326 simulation core-minutes, 139 of them in the retention bench, which solved the
       whole powered-down core for each of its 80 samples. On a 2-core machine that passes CI's 120 minutes.
     - Serious
     - The retention bench solves VSSA on the array, the replica word, the footer and the clamps and drivers that
       hold the array's lines in power-down, since the periphery sits on VDDP at 0 V and does not set VSSA (about
       24 s a sample at ss_cold against about 100 s). The search and energy benches start without an operating
       point from the reset state (RST_N low, VDDP and VSSA at 0 V, the power-up pattern by .ic), and the
       search program runs 41 cycles in place of 57. The early-wake and latched wake benches end one period
       after the first search with WAKE still high, since the wake bench judges power-down at every corner; in
       their earlier runs at ss_cold that took 55 % and 33 % of the time points. The latched wake rows, own rows
       of a power-up race against the VDDP ramp, run at ss_cold and ff_hot, the slowest and the fastest ramp, in
       place of three corners; the wake and early-wake benches raise WAKE 7 and 8 ns sooner, and the search
       program takes its first write at 50 ns, as soon as READY allows at every corner. .ci/run prints the
       simulation core-minutes of every bench and their sum.
     - .ci/run: the core-minute table at its end.
   * - The search program always put an idle or write cycle between two searches, ran CLK at 50% duty only and
       kept word 15 all X, so no search followed another, none ran with the 4 ns CLK low time that is the whole
       precharge window, and every key matched a word.
     - Serious
     - Sixteen searches: a one-digit miss in every digit position, back-to-back searches, a key that matches no
       word, writes followed on the next edge by a search whose flag depends on them, a write and a search on the
       same edge, and the last nine searches with CLK high for 6 ns and low for 4 ns.
     - search bench at every corner (function_tt, function); the generator's test checks that the program holds
       each case.
   * - search.cells_wrong was printed and cited as coverage but gated no row, and it looked only at rows already
       written. A bit flipped after the initial writes changes no later judged flag in 139 of 256 cases.
     - Serious
     - The bench starts the array from a known seeded power-up state, and every row is compared with its expected
       state at the end of every cycle. The figure has its own row (search_cells_kept, at most 0 at every
       corner).
     - search bench at every corner (search_cells_kept).
   * - After a mismatch the match line sits near -0.3 V once the search lines fall.
     - Minor
     - Shown by simulation (make undershoot, one word at ff_hot, tt and ss_cold). The eight high search lines fall
       together while the one conducting stack turns off, so the channel charge and overlap of the eight
       read-stack search devices land on a floating match line: -354 mV at ff_hot, -297 mV at tt and -239 mV at
       ss_cold. Released one at a time, the lines before the last are absorbed by the conducting stack, and only
       the last leaves its step (-47 mV at ff_hot). The precharge returns the charge: with the plan's 30 fF of
       match line, about 21 fJ a match line at ff_hot and 16 fJ at tt, at most 0.27 pJ a search at tt with all
       17 match lines missing (an estimate from the plan's capacitance). The 16 read-stack drains of the word see
       at most 0.35 V of forward bias at ff_hot, which the stacks themselves return to 0.19 V within 35 ns.
       No circuit change. The drawn word keeps substrate ties along the match line.
     - make undershoot (benches/analysis/ml_undershoot.sp), outside CI.
   * - The wake, latched wake, energy and sleep decks each repeated the macro instance, 33 input drivers, 64 flag
       loads and 256 .ic lines (426 to 606 lines a deck), so a pin or a stored pattern had to be changed in four
       places, and the storage-node names would have had to be rewritten by hand for the extracted word.
     - Minor
     - benches/macro.sp places the macro, one kit buffer from src_<pin> on VDRV for every input, a 0 V source
       in series with the CLK pin, and four inverter loads on every MATCH pin. The stored patterns, the replica
       hold and the cell saves are includes typed out by tools/gen_patterns.py, and every storage-node name
       comes from one function (easematch.patterns.storage_node), which switches to the flat names of the
       extracted word.
     - tests/test_generated.py and tests/test_wake.py (decks hold the pattern and save every cell, flat names);
       when the harness came in, the wake bench at tt on the schematic word gave the figures of the old deck
       (t_wake_ns 45.863 against 45.864 ns, 256 bits; that run's folder is not kept). The whole-macro benches of
       CI use it with the extracted word.
   * - CLK drove the eight CLK gates of clock_phase (11.84 um) in the powered-off periphery directly. At ff_hot,
       1.98 V and 100 MHz a running CLK drew 23.8 fC a rising edge through the pin (2.38 uA), which the sleep
       bench did not count because its CLK driver sits on the bench supply; i_sleep_ua read 0.074.
     - Minor
     - An always-on latch clock gate (sky130_fd_sc_hd__dlclkp_2) beside the sequencer passes CLK to the core
       only while READY is high. Its enable is latched while CLK is low, and the gate itself is clocked by CLK
       and WEAK_ON, so it stands still in power-down. The sleep bench adds the charge per rising edge through
       the 0 V source at the CLK pin, times the clock rate, to the VDD current; both charges are counted by
       bench capacitors (doc/failures.md, Sleep current that followed the time step).
     - sleep bench at ff_hot (signoff sim, 2026-12-25): 3.06 fC a rising edge, 0.306 uA through CLK and
       0.065 uA from VDD, i_sleep_ua 0.371; CI. The wake benches check the first search after wake-up at every
       corner.
   * - The wake post printed one strobe before the first edge with READY high at tt and ss_cold (early_strobes
       1), with MATCH at 0 and every bit kept, and no row read it. While VDDP ramps in the weak step, the
       pull-ups of the periphery lag their supply, so EV, PCH_N, WPH and the strobe chain float up part way:
       the replica match line stays near 0 V while its sense and the strobe chain rise with VDDP.
     - Serious
     - Four more power_clamp instances hold EV, WPH, PCH_N and STROBE low while CLAMP is high, so every match
       line is precharged and no strobe or write phase can rise before READY. CLK to the core is stopped
       whenever CLAMP is high, so the phase drivers are idle low then and no clamp fights. The post counts
       every fault it prints in its own figure, faults, and early_strobes and faults each have a row for the
       wake and latched wake benches.
     - wake bench at tt and ss_cold and the early-wake bench at ss_cold (signoff sim, 2026-12-25):
       early_strobes 0, faults 0, and the write phase peaks at 0.76 % of VDD at tt and 0.45 % at ss_cold
       (26.5 % at tt before); CI at every corner. Rows wake_no_early_strobe, wake_post_faults,
       wake_latched_no_early_strobe, wake_latched_post_faults, wake_early_no_early_strobe and
       wake_early_post_faults.
   * - The wake benches fed VDD from an ideal source, so the droop that the weak header step exists to limit was
       never seen, and both raised WAKE where the weak step is longest.
     - Serious
     - The wake and latched wake benches feed VDD through a bench network of 1 ohm in series with 1 nH. A third
       bench, wake_early, raises WAKE 1.5 ns before CLK falls at 100 MHz, so the clock gate passes it to the
       synchronizer as an early edge and the strong step follows the shortest weak step. The wake post prints
       the peak supply current and the lowest VDD at the macro from the strong step to READY. Own rows:
       wake_early_bits_kept (256 bits), wake_early_vdd_droop (at least 98 % of the supply),
       wake_early_peak_current (at most 5 mA), with its strobe and fault rows.
     - wake_early at ss_cold (signoff sim, 2026-12-25): a weak step of 17.3 ns, VDDP at 1.12 V when the strong
       step starts, a peak of 0.966 mA (greatest 1 ns mean) and VDD at least 1.618 V (99.87 %) at the macro
       during the strong step, 256 bits kept. CI at every corner: 0.140 to 0.966 mA and 99.58 to 99.88 %, 256
       bits at each.
   * - The 80 ns wake-up row held only for CLK above about 58 MHz, since the sequencer counts edges, while the pins
       allowed any CLK up to 100 MHz and the wake bench ran at 100 MHz, its most favourable case; at 50 MHz the
       wake-up took 90.86 ns at tt.
     - Serious
     - The pin table states 70 MHz as the slowest CLK at which the wake-up time holds. The wake bench runs there,
       with the 4 ns high time and WAKE 0.5 ns after a falling edge, the longest wait for the first usable edge:
       about 10.3 ns to that edge, four periods, and the search.
     - wake bench (signoff sim, 2026-12-25): t_wake_ns 69.34 at ss_cold and 68.51 at tt, 256 bits; CI at every
       corner.
   * - wake.t_sleep_ns and the supply current of the clamp step were cited as coverage, but no row read them.
     - Serious
     - Own rows on the wake bench: sleep_steps_time (WAKE falling to READY low, clamps on and both headers off,
       at most six CLK periods, the bound of the pin table: 60 ns, since the wake bench runs CLK at 100 MHz
       through power-down, where the analog steps have the least time) and clamp_step_current (mean supply
       current from the clamps turning on to the strong header turning off, at most 200 uA, where a clamp that
       fought a driven line would draw about a milliampere).
     - wake bench (signoff sim, 2026-12-25, 100 MHz through power-down): t_sleep_ns 51.12 at ss_cold, 50.40 at
       tt and 50.12 at ff_hot; clamp step 40.8, 44.0 and 74.4 uA; CI at every corner. With 70 MHz through
       power-down the deck had given 72.55 and 71.83 ns at ss_cold and tt against 85 ns.
   * - Only the search bench had its maximum time step checked; the others kept steps chosen without a check, and
       a step artefact had once flipped 28 bits in the latched wake bench.
     - Minor
     - Every bench that reports a time, a bit or an energy ran at its slowest corner with its step and with a
       tenth of it; a step stands where the tenth moves no figure by 1 % and changes no bit. The wake decks and
       the energy, sleep and search decks set the step by a parameter, tmax, so the check is the same deck. On
       the extracted word the search time moved by 1.1 % against its tenth, from cell edges that ngspice's
       default truncation tolerance resolved late; the search deck sets trtol 2, which gave 2.444 and 2.445 ns
       at ss_cold. The sleep bench counts its charges with bench capacitors, since the mean of the saved
       points followed the step.
     - doc/failures.md, Time step of the benches, with each pair of runs.

Review of Releases 0.2 and 0.3
------------------------------

The review of Releases 0.2 and 0.3 read the landed tree and ran a clean clone of it. These rows take its findings
on CI, traceability, printed checks and match-line margins, and its lesser findings. A run named "signoff sim,
DATE" is as described above, one bench at one corner with ``-j 1``. The CI figures of the release are filled in
from its final run.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A clean clone on a fresh machine failed ``make test``: tools/plots.py imports matplotlib, which .ci/run
       did not install, so with an empty HOME the tests stopped on "No module named 'matplotlib'" before any
       sign-off. CI had passed only where matplotlib was installed by hand.
     - Serious
     - .ci/run runs apt-get update, installs make, patch, git and python3-venv, creates its own virtual
       environment (build/venv) and installs numpy, matplotlib and pytest into it. Its bin comes first on PATH,
       so the benches' post scripts run in it too. It runs ``make test`` as the README gives it, prints the
       simulation core-minutes as before and its wall time at the end.
     - A clean clone of d5fba71 with HOME an empty folder and no package installed by hand, running the steps of
       .ci/run up to the tests (2026-12-26): apt 2 s, environment 4 s, packages 10 s, ``make all`` 3 s and
       ``make test`` 8 s, 377 tests passed. The clean-clone CI run of daf7750 (2026-12-26, empty HOME): packages
       10 s, 438 tests passed, SIGNOFF PASS on both configurations, 52 min 37 s in all.
   * - Committed tables, plot sources and timing figures named report folders of one machine, and the timing
       table named a revision that was never a commit, so no figure could be traced to its run.
     - Serious
     - tools/datasheet.py names each run by a name that must hold its revision, with the date of its values, and
       writes no folder. tools/plots.py takes run folders inside the project only, with a label that must hold a
       revision, and records the date of the files. tools/timing_report.py records the commit that is checked
       out and refuses a tree with uncommitted changes, a corner run on another tree and any absolute path. Each
       generator stops on an absolute path in what it would write. The committed tables now give run names only.
       The datasheet generator refuses a doc/timing.json that names no commit, and ``make timing`` was rerun on
       revision e23fa2d, which doc/timing.json and the datasheet name.
     - ``make test``: tests/test_datasheet.py, tests/test_plots.py and tests/test_timing_report.py (absolute
       paths, a run name without a revision, a dirty tree, a corner of another tree). ``make timing`` on
       revision e23fa2d (doc/timing.json).
   * - benches/energy.sp printed flags_high and strobe_span_ns, and benches/sleep.sp printed clamp_min_v,
       strong_on_max_v, weak_on_max_v and clk_core_max_v, but no row read them. A word that matched or a search
       that never ran would have lowered e_search_pj and still passed search_energy.
     - Serious
     - Own rows at the corner of the row whose window they hold. At tt: energy_flags_low (no MATCH pin above
       VDD/2, since every stored word misses both keys) and energy_strobe_span (69.5 to 70.5 ns from the first to
       the eighth strobe, seven CLK periods of 10 ns). At ff_hot: sleep_clamps_on (CLAMP at least 90 % of VDD;
       a first bound of 1.78 V, 90 % of 1.98 V, failed the crossings at 1.62 V), and sleep_strong_off,
       sleep_weak_off and sleep_clock_stopped (within 0.2 V of ground, about a tenth of the supply).
     - energy at tt (signoff sim on revision c8031c4): flags_high 0, strobe_span_ns 70.011, e_search_pj 6.796.
       sleep at ff_hot (signoff sim on revision c8031c4): clamp_min_v 1.980 V, strong_on_max_v 0.39 mV, weak_on_max_v 2.5 mV,
       clk_core_max_v 9.4 uV, i_sleep_ua 0.371. All rows met.
   * - The match-line margin rows ran only at the corners that the specification names, while without mismatch
       the lowest margins came at other corners: match 662 mV at fs_hot against 817 mV at ff_hot, miss 671 mV at
       sf_cold against 765 mV at ss_cold.
     - Minor
     - Own rows ml_margin_match_all and ml_margin_miss_all hold both cases at every corner, at least 100 mV in
       each of 10 samples a corner. Their first form, 30 samples with no corners listed, ran at tt alone, since
       signoff runs a row with samples at the typical corner unless its corners are given (CI run of daf7750:
       match at least 855.3 mV, miss at least 828.3 mV, tt only); the corners are now listed.
     - mlmargin at fs_hot (signoff sim on revision c8031c4, 30 samples, 277 s): match 582.7 to 724.2 mV, miss 895.6 to
       1023.7 mV. At sf_cold (293 s): match 797.2 to 949.8 mV, miss 614.0 to 720.8 mV. At tt (261 s): match
       699.2 to 844.0 mV, miss 777.6 to 889.4 mV. All rows met.
       With the compact word, mlmargin at sf_cold and fs_hot (signoff sim on revision 918b8e0, whose circuits
       and benches are those of daf7750, 10 samples each): match at least 774.3 mV (fs_hot), miss at least 643.0 mV (sf_cold). The
       rows at every corner have not yet run in a CI run.
   * - PCH_N, EV, STROBE, WPH and LATCH_N carried no wire load in any product netlist, while the README said that
       the schematic periphery had estimated wire loads.
     - Minor
     - tools/gen_levels.py estimates each from the array's geometry. The compact cell's column and row pitch
       (2.52 and 4.41 um, named constants) give the array's width (40.3 um) and height (70.6 um). Met2 at its
       minimum width over substrate, from the area and fringe figures of the kit's Magic extraction rules
       (17.5 aF/um2 and 37.76 aF/um a side), gives 0.078 fF/um. PCH_N runs the sense column (5.50 fF, in
       tcam_array). EV runs the search-line drivers (3.14 fF), WPH and STROBE the wordline drivers and the flags
       (5.50 fF each), and LATCH_N the key, data and address latches along both edges (8.65 fF), all in
       tcam_core. With the Release 0.3 cell (4.6 and 6.55 um) they were 8.17, 5.74, 8.17, 8.17 and 13.91 fF.
     - search at tt (signoff sim on revision c8031c4, Release 0.3 cell): 256 flags correct, no cell changed, search
       time 1.588 ns against 1.564 ns without the estimates in the review's run. energy at tt (above): 6.796 pJ against
       6.692 pJ in the CI run of e3cbbb1.
   * - The README's results table gave "no run" for both stretch rows, while the datasheet gave them met from the
       same runs.
     - Minor
     - The README's table holds a stretch row to its limit as the datasheet's does, through one function.
     - ``make test``: test_readme_stretch_row_held_to_its_limit.
   * - Size notes that the runs contradict: MSP "lifts the trip toward VDDP", MKP "about a tenth" of a stack,
       MHW "charges VDDP to 90 % in 20 ns", and the input delay cells "longer than" the latch-clock path.
     - Minor
     - The notes give what the runs show: the trip at 49 % of VDDP at ss_cold and 55 % at ff_hot, the keeper at
       about a 25th of one stack (6.0 against 159 uA with ML at VDD/2, ss_cold), VDDP at 69 % after the 17.3 ns
       weak step of wake_early at ss_cold, and a hold time of about 0.17 ns at ss_cold. Comments only.
     - ``make test``: each schematic equals its script.
   * - easematch/search.py fell back to the peak of CLK when SIGNOFF_VDD was unset, tools/schematic.py and
       tools/gates_to_spice.py fell back to a fixed kit folder without PDK_ROOT, and a test of a garbled
       configuration accepted any exception.
     - Minor
     - A missing or garbled SIGNOFF_VDD and a missing PDK_ROOT stop with an error. xschem's own symbols are found
       beside its installed binary. The test names the TOML decoding error, and a configuration without a
       library fails with KeyError.
     - ``make test``: test_missing_or_garbled_supply_fails, test_symbols_need_pdk_root,
       test_the_kit_netlist_needs_pdk_root, test_word_is_drawn_without_a_configuration_fails.
   * - ``cells/*.sch`` and benches/search_program.json did not say that they are generated.
     - Minor
     - Each schematic carries an xschem text naming its script, and the program a generated_by key.
     - ``make test``: test_generated_files_say_so. The netlists that xschem writes are unchanged.
   * - Neither the README nor the datasheet said that cells power up in random states, so a word never written
       since VDD came up matches keys at random, while the model gives X for it.
     - Minor
     - Both say so beside the pins and operation, and ask for every reachable word to be written first.
     - Documents only.
   * - ``make sim`` printed "met on the schematic" and "Not a sign-off" while the array is the extracted word,
       and the README explained neither, nor the run time and memory of the job.
     - Minor
     - The README explains both phrases (signoff sim's own words when any block is a schematic, and only
       ``signoff run`` signs off) and gives the time and memory of the search run at tt.
     - search at tt (above): 13 min 33 s on one core, at most 3.49 GB resident.
   * - The model's agreement row passed almost by construction. Every term of its search time but the match-line
       fall was a transistor delay measured on the same clock_phase, replica, drivers and flags as the reference
       deck, so it read 14.0 % at tt with no match line at all (c_ml = 1e-18 F). The reference deck fed VDDP from
       an ideal source, and a missing parameter fell back to a typed tt value.
     - Serious
     - The model takes physical quantities from blocks, each on its own load (drive currents, capacitances, the
       sense trip, gate delays at stated loads), and integrates the search lines, match lines and MISS by its
       equations. The reference search runs through power_header. A missing or misnamed parameter stops the
       model, which has no defaults; the logic bench gives it a stated set of tt figures. doc/model.md gives each
       segment against its transistor run.
     - model at every corner (CI). Sensitivity in doc/model.md (Release 0.3 cell, revision 0bb21c9): with no match
       line the error is 22.9 % at tt and 22.6 % at ss_cold, and the row fails. ``make test``:
       test_model_in_icarus_without_a_parameter_fails, test_model_timing_gives_every_parameter_of_the_model.
   * - The pin table's 61.3 MHz wake-up floor came from a search time typed into tools/wake_period.py, with no
       margin and no transistor run there, and the model raised WAKE 0.1 ns after the falling edge against the
       transistor bench's 0.5 ns.
     - Serious
     - The model's WAKE rises 0.5 ns after the falling edge. tools/wake_period.py reads the search time from a
       search-bench run and the model's parameters from a model-bench run, each named by revision and date, and
       holds the wake-up time 4 ns under its limit (about 64 MHz by the model). The pin table states 70 MHz, the
       CLK of the transistor wake bench, with the shortest high time and WAKE just after a falling edge.
     - wake at every corner (CI), wake_time. doc/wake_period.json and the datasheet's wake-up table.
   * - The drawn word did not tile at its own pitch. Two stacked copies failed drc(full) (met1.2, diff/tap.11 and
       diff/tap.3 in one orientation; nwell.2a and hvi.5 mirrored, where ml_sense's n-well stopped short of the
       row edge), so the array could not be built from it.
     - Serious
     - The compact cell is drawn for rows mirrored about their shared edges, with VDD, VSS and the n-wells shared,
       and ml_sense's VDDP well reaches the row edge. signoff/word.toml judges a stack of three mirrored words
       (both shared edges) as a cell of its own, in DRC and in LVS against three word instances. The middle word
       placed without its flip is a planted fault.
     - word.toml (CI): DRC and LVS of tcam_word and tcam_word_stack, and the fault middle_word_unflipped, caught
       by DRC (KLayout difftap.3, 32 errors, in the run of the cell's branch).
   * - The replica's search-line load was an ideal 32 fF, stated as 15 stack gates and 10 fF of wire, while the
       extraction gave 20.8 fF of wire for 15 words, so the replica's line was lighter than an array line.
     - Serious
     - Until the drawn dummy column of the next release, the estimate is 43 fF: 15 read-stack gates of about
       1.5 fF and 15 words of the compact word's extracted 1.35 fF of column wire, rounded up, so the replica
       line is at least as loaded as an array line. The model bench measures the replica line from the netlist
       (c_sl_replica).
     - mlmargin and search at every corner (CI), where the margins are judged at the replica's strobe.
   * - The cell was 4.6 x 6.55 um (30.1 um2) and the word 529 um2, while a 16 x 8 ternary CAM synthesized to kit
       standard cells takes 6,026 um2 of cells, so the drawn array gave a user no reason to take it.
     - Serious
     - The cell is redrawn at 2.52 x 4.41 um (11.1 um2) with its devices painted by the layout script, the
       latch as one diffusion strip mirrored about the cell's centre and the read stack drawn vertically with a
       substrate tie beside its match-line drain. The word is 205 um2 (signoff's area figure). No device size
       changed.
     - word.toml (CI): tcam_word.area_um2. The README and the datasheet give cell, word and stack area.

Review of Release 0.4
---------------------

The review of Release 0.4 read the tree at 3dabbac, ran a clean clone of it as CI has it, and ran one-word decks of
the extracted word on copies. Its seven serious and eight lesser findings are below, each with its fix as built.
The CI run of 46bba63 is the release's clean-clone run of .ci/run, beside the shared folder as CI has it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica did not track a real one-digit miss. Its other 15 search lines were tied to VSS, so it missed
       what seven rising lines do to a real miss word (coupling and charge sharing lift that match line by
       121 mV at ss_cold and 143 mV at fs_hot, the replica's by 28 mV). Search line to MISS at ss_cold was
       0.3397 ns with a real key against 0.3004 ns with SL0 alone. With the replica's line as heavy as an array
       line (37 fF) its MISS rose 33 ps before the miss word's, and 9 ps before at 43 fF, since an array MISS
       also drives a flag input. The 43 fF rested on a read-stack gate of about 1.5 fF, against 0.5 to 1.1 fF
       extracted.
     - Serious
     - The replica is a real one-digit miss at the far end of the real search lines. Its digits 1 to 7 store X
       on the array's own search lines, which run on through the tie row into the replica row. Its digit-0
       cell A mismatches on a dummy search line that its own driver, identical to the array's and clamped like
       them, drives up the dummy column, at least as heavy as the heaviest array line that runs on. Its MISS
       carries a flag-sized gate that STROBE does not clock, beside strobe_delay. The 43 fF estimate is gone,
       and strobe_delay's margin is derived again.
     - array.toml: the replica-lag row at ss_cold, sf_cold and ff_hot and its planted dummy column without gates
       (CI run of 46bba63); the strobe-lead row below.
   * - A dummy column of lone read-stack gates would be lighter than an array line. Of the 1.35 fF of wire that
       each word adds to a search line, 0.42 fF is coupling to the neighbouring bit lines and 0.21 fF to ML,
       which lone gates lack (about 36 against 39 fF). The plan also left the array's data unstated: with the
       other words storing X on the driven digit, the line is about 30 fF and any dummy column passes.
     - Serious
     - The dummy cell keeps the column's surroundings: a read-stack search device with drain and source on VSS
       a row pitch, bit-line tracks tied to VSS at the array's spacing, and rail stubs that touch no word's ML
       or WL. A line's load is the charge through a 0 V source at its foot from EV at 50 % to the line at 90 %,
       and the lag row prints it for the dummy line and every rising array line. In that row every array word
       mismatches on the driven digit, a line that runs on (for example SLB7), with its data device on.
     - array.toml, replica-lag row and its printed loads (CI run of 46bba63).
   * - The committed tables were not the release's. README and datasheet came from the CI run of daf7750, where
       ml_margin_match_all and ml_margin_miss_all ran at tt alone, while the release's configuration judges them
       at five corners (774.3 mV at fs_hot and 643.0 mV at sf_cold in the CI run of 3dabbac). The datasheet named
       a third run, e3cbbb1, for every figure, and said that a row with fewer corners was configured so.
     - Serious
     - The tables of the README and the datasheet are generated from the release's CI run, of a revision whose
       circuits, benches and configuration are the release's, and the prose names that run alone. The generator
       now stops when a row was judged at other corners than its configuration names, so a table can no longer
       hold a row at fewer corners than it is configured for.
     - ``make datasheet-ci`` on CI run of 46bba63. ``make test``: test_rows_at_fewer_corners_than_configured_fail.
   * - The miss-margin rows were saturated and could not see the strobe move. At the strobe the missed match
       line was at 9 mV (ss_cold) and 145 mV (fs_hot), so the margins were the trip voltage itself, and the
       strobe came 0.36 ns (ss_cold) and 0.23 ns (fs_hot) after the miss word's MISS.
     - Serious
     - An own row on the strobe's lead in time over the latest one-digit-miss MISS (strobe_lead, mlmargin.strobe_lead_ps)
       at every corner under mismatch, on the one-word bench with its miss line loaded as the heaviest array
       line. Its bound is the flag register's setup time measured alone at ss_cold, plus 50 ps: 60.5 ps for a
       falling MISS (make flag-setup on revision b10146a), so 110.5 ps. strobe_delay's second stage was then
       shortened, since the tracking replica left 366 ps of lead at ss_cold.
     - mlmargin at every corner with samples (CI run of 46bba63).
   * - The drawn array as planned relied on nets that only LVS's joined list connects: VSSA is a rail inside each
       row with its pin at the left end, VDD and VDDP meet only at a pair's shared edge, and PCH_N is a stub
       inside each ml_sense. An array judged with the word's joined list would pass LVS with one word's VSSA
       strap missing.
     - Serious
     - The array script draws the straps: VSS and VSSA at the row ends, joined to the foot's VSS and the footer's
       VSSA, VDD at the row ends, VDDP and PCH_N over the sense column. signoff/array.toml joins no net, and the
       array's layout fault is one strap via left out, which LVS must catch. The VSS, VSSA and VDD straps run on
       metal2 in a 2 um column between the dummy column and digit 0, because the words' VSSA and VDD rails could
       not cross the dummy cell's own stubs to reach a column beyond it.
     - array.toml: DRC, LVS and the strap fault (CI run of 46bba63).
   * - CI had no room for the array: 196.2 simulation core-minutes in the CI run of daf7750 and 205.1 in that of
       3dabbac against 200, and the .ci/run comment still quoted 196.2. A two-core machine would not finish in
       CI's 120 minutes.
     - Serious
     - Cheaper benches, never a cut row, corner, sample or fault. The powered-down operating point goes straight
       to dynamic gmin stepping in steps of up to 100, the latched wake bench runs at 100 MHz once its input
       latches have opened, and the search bench takes trtol 4. At ss_cold that took search from 17.8 to 14.9
       core-minutes, wake from 6.9 to 5.8, wake_early from 3.8 to 2.7 and wake_latched from 5.5 to 3.8 (the
       notes on design failures, Cost of the whole-macro benches). .ci/run prints a projection for two cores:
       the core-minutes over two, plus its serial steps and the time within each sign-off in which no
       simulation ran (tools/core_minutes.py). Its comment on cost names the run that its figures come from.
     - The core-minute table and the two-core projection of CI run of 46bba63. ``make test``:
       tests/test_core_minutes.py.
   * - The README's test command failed on a fresh machine: with an empty HOME, ``make test`` ran the machine's
       python3, which has numpy but no pytest or matplotlib ("No module named pytest", exit 2).
     - Serious
     - ``make test`` and ``make sim`` depend on the target venv, which makes build/venv with numpy, matplotlib and
       pytest once (a stamp file inside it), and run in it. ``make test`` also builds the sequencer's gates that
       its Icarus tests read. .ci/run calls the same target and keeps build/venv/bin first on PATH.
     - A fresh clone of revision 0766485 with HOME an empty folder and a PATH of the system folders alone:
       ``make test`` made the environment and passed 476 tests in 32 s.
   * - The model's agreement row sees only part of the model: with c_miss near 0 it passed at 8.90 % (tt) and
       10.54 % (ss_cold), with i_stack doubled at 9.59 % and 10.93 %.
     - Minor
     - doc/model.md states that the clock, strobe and flag segments are block delays at the reference path's
       loads, 0.825 of 1.208 ns at tt and 1.290 of 1.839 ns at ss_cold, so the row sees the computed search line,
       match line and MISS through about 30 % of the search time. It also gives the row at tt with the MISS node
       removed (8.8 %) and the stack current doubled (9.6 %), both passing.
     - The model's notes: the segments of the model bench on revision 2960a38, and a model bench at tt on
       revision 54a3383 rerun with its parameters scaled.
   * - Size notes that overstate their loads: WL "about 35 fF" against 26.3 to 28.2 fF extracted, PCH_N "about
       40 fF" against 23 to 34 fF.
     - Minor
     - The notes give 26 to 28 fF extracted and 23 to 34 fF. No size changed.
     - ``make test``: each schematic equals its script.
   * - The word's area was its bounding box (205.1 um2), with the n-well and implant overhangs, while its tiled
       pitch area is 45.02 x 4.41 = 198.5 um2, and the datasheet counted the array as 17 bounding boxes.
     - Minor
     - The datasheet gives the word's pitch area from the layout script's settings beside its bounding box, and
       the array's drawn area (tcam_array.area_um2 of the array's run, which the generator requires) in place of
       17 words.
     - ``make test``: the area tests of tests/test_datasheet.py. ``make datasheet-ci`` on CI run of 46bba63.
   * - d carries 35 to 55 % more capacitance than db, since its local-interconnect wire runs 2 um down to the
       data gate under ML, VSSA and WL.
     - Minor
     - No change, since no failing case was found: the write phase lasts the CLK high time, at least 4 ns by the
       pin table. The search bench writes with 5 and 6 ns high times at every corner. No run writes with exactly
       4 ns.
     - search at every corner (function, search_cells_kept), CI run of 46bba63.
   * - The replica fault's comment in the configuration claimed that the fault also fails ml_margin_miss in 4 of
       30 samples, a figure of the Release 0.3 cell, and gave 4.9 % where doc/model.md gives 5.1 %.
     - Minor
     - The comment claims only what a run of the present replica shows: 2 wrong flags in the model bench's
       transistor search at ss_cold on a patched copy of revision 9dba692.
     - The configuration's comment. Documents only.
   * - The design review table still said that doc/timing.json came from a tree that was never committed and
       that ``make timing`` was not yet run, while it names e23fa2d, a commit.
     - Minor
     - The row of the Release 0.2 and 0.3 review names the run of e23fa2d.
     - Documents only.
   * - Runs named by date only: the README's 6.796 pJ on the Release 0.3 cell, and the energy, sleep, margin and
       search runs of the Release 0.2 and 0.3 review's rows.
     - Minor
     - Each is named by its revision: c8031c4 for the Release 0.3 cell's runs, and 918b8e0, whose circuits and
       benches are those of daf7750, for the margin runs of the compact word.
     - Documents only.
   * - The timing tables are at ss_cold and ff_hot only, with no pin capacitance and no CLK to READY, and the
       last review's point had no answer in this table.
     - Minor
     - Deferred. ``make timing`` (outside CI, about 25 minutes a corner on one core) was not rerun for this
       release, so the tables keep the two extreme corners of the run of e23fa2d. A tt column, the input pins'
       capacitance and CLK to READY need that bench extended and rerun.
     - Not covered.

Second review of the drawn-array plan
-------------------------------------

Two reviewers read the plan of the drawn array against the compact cell as built and worked eight faults through
it. The plan was fixed for each, and every fix is in the architecture's section on the compact cell and the drawn
array.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica-lag row compared two identical match lines. With one array line driven, the array word and the
       replica both saw one rising line, while a real one-digit miss sees seven more (0.3397 against 0.3004 ns
       from search line to MISS at ss_cold), so an early replica passed.
     - Serious
     - The row is one real search of all 16 lines and the dummy line from one key through identical drivers, and
       the replica's digits 1 to 7 sit on the array's own lines.
     - array.toml, replica-lag row (CI run of 46bba63).
   * - Lone dummy gates are lighter than an array line, since they lack the 0.42 fF of bit-line and 0.21 fF of ML
       coupling of each word's search-line wire (about 36 against 39 fF).
     - Serious
     - The dummy cell keeps the column's surroundings, the bound is on extracted totals printed by the row, and
       the array's data on the driven digit is stated (data devices on).
     - array.toml, replica-lag row and its printed loads (CI run of 46bba63).
   * - CI had no room: 196.2 and 205.1 core-minutes printed against 200.
     - Serious
     - Cheaper benches make room, never a cut row, corner, sample or fault, and .ci/run projects a two-core
       machine.
     - The core-minute table and projection of CI run of 46bba63.
   * - The array's layout fault repeated the stack's, and a missing strap went unseen, since VSSA, VDD, VDDP and
       PCH_N are islands joined only by LVS's list.
     - Serious
     - The array draws its straps, joins nothing, and its layout fault is one strap via left out.
     - array.toml: LVS and the strap fault (CI run of 46bba63).
   * - The lag row read the two lightest lines. The array's digit-0 lines stop at the tie row, while the 14 others
       carry a 17th word and the tie row's run (about 2 fF, 8 ps at 4.0 ps/fF), so a row that missed on digit 0
       let a light dummy column through.
     - Serious
     - The row's miss is on a line that runs on (for example SLB7), the dummy line is bounded against the
       heaviest such line, and the model, mlmargin and the size notes count 17 words there.
     - array.toml, replica-lag row (CI run of 46bba63); mlmargin's loads.
   * - The dummy bound could not be measured, and the guessed dummy conducted. "Extracted totals" mixed static
       capacitance with device state, and a dummy stack with its drain on a high rail is 5 % light a cell and
       draws about 20 pJ a search through 16 stacks.
     - Serious
     - Drain and source of the dummy device on VSS. A line's load is the charge through a 0 V source at its
       foot from EV at 50 % to the line at 90 %, printed by the row for the dummy line and every rising line.
     - array.toml, replica-lag row (CI run of 46bba63); search_energy at tt.
   * - CI was over both bounds before the array: 205.1 core-minutes and 102.6 minutes projected for two cores,
       and a lag bench that writes 16 words at 10 ns a cycle would add about 20 more.
     - Serious
     - One write and one search in the lag row, and a budget table rebased on the measured run, bench by bench,
       at 183.5. One bit-line driver cannot write 16 cells at once (at ff_hot the cells pulled its high line to
       0.13 V), so the write runs in four 0.6 ns slots of four wordlines each.
     - The core-minute table and projection of CI run of 46bba63.
   * - The strap list left out VSS. The word's VSS is a bottom-edge rail with its pin at the row end, and the
       stack's extraction has two VSS nodes that word.toml joins by name.
     - Serious
     - VSS straps at the row ends, joined to the foot's VSS.
     - array.toml: LVS (CI run of 46bba63).
