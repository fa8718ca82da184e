# easematch

easematch is a 16-word by 8-digit ternary CAM hard macro for SKY130 with 1.8 V devices only. A search compares an
8-digit key with all 16 words at once and returns 16 match flags a few nanoseconds after the CLK rising edge. It
serves the always-on event path of an imaging sensor, and it sleeps most of the time in a power-down mode that keeps
its contents.

Each ternary digit is two read-decoupled 8T cells. Their read stacks, gated by the search lines, form the NOR pulldown
of the word's match line, so a search never touches a storage node. The periphery sits behind a PMOS header (a weak
and a strong step, with one minimum NMOS that holds VDDP at 0 V while both steps are off), the array latches sit on
a source-biased NMOS footer, and always-on NMOS clamps hold the wordlines, search lines and MATCH pins low while the
periphery is off.

## Block diagram

```
            CLK SE WE KEY ADDR WDATA WCARE                  WAKE RST_N
                       |                                        |
              +--------v---------+    LATCH_N           +-------v--------+
              | input_stage      |<-------------+       | wake_seq       |
              | latches, decode, |              |       | synchronizer,  |
              | data encoding    |  SEL WEL RDYL|       | steps, READY,  |
              +--+----+-----+----+--------->+---+----+  | clock gate     |
                 |    |     |               |clock_  |  +--+--+--+--+---+
             KEYL/N  ROW  DA/DB        CLK->|phase   |     |  |  |  |
                 |    |     |               +-+--+--++  WEAK STRONG FOOT CLAMP
           +-----v+ +-v----+ +v--------+  EV  |  |  |      |  |  |  |
           |sl_   | |wl_   | |bl_      |<-----+ WPH PCH_N  |  |  |  |
           |driver| |driver| |driver   |                   |  |  |  |
           +--+---+ +--+---+ +--+------+        +----------v--v-+|  |
              |SL/SLB  |WL      |BL/BLB        | power_header  ||  |
           +--v--------v--------v-----------+  | VDD -> VDDP   ||  |
           | tcam_array: 16 x tcam_word     |  +---------------+|  |
           |  8 x tcam_digit (2 x 8T cell)  |  +----------------v+ |
           |  match line, ml_sense -> MISS  |  | power_footer    | |
           +---------------+----------------+  | VSSA -> VSS     | |
                           | MISS[15:0]        +-----------------+ |
           +---------------v---+  STROBE  +--------------+         |
           | match_flag x 16   |<---------| match_timing |   power_clamp on
           +---------+---------+          | replica word |   WL, SL, SLB
                     |                    +--------------+
                 MATCH[15:0]
```

## Results

Every figure below is from one run of `.ci/run` on a clean clone of revision f79ba0e on 2026-12-25, beside the
shared folder as CI has it (signoff compared the locked limits: lock passed), on 8 cores with six simulations at a
time: `signoff run signoff/easematch.toml` and `signoff run signoff/word.toml`. In every bench of the macro, the
16 words of the array and the replica word of match_timing are the drawn word, extracted with its wiring
capacitance (Magic, capacitance only); every other block is its schematic with estimated wire loads. The verdicts
were SIGNOFF OPEN for easematch, where every failed row is a part of Release 0.3 listed in signoff/pending, and
SIGNOFF PASS for word. The run printed 188.8 simulation core-minutes in all (search 79.6, wake 34.0, retention
23.4, wake_early 21.2, wake_latched 12.5, mlmargin with its fault 10.2, energy 4.5, sleep 3.3, word 0.1); the
easematch sign-off took 2019 s. An earlier CI run of 818b2d4, whose benches are the same, gave every figure of
both reports to the last digit and printed 174.3 core-minutes: run times on this machine vary. Each row gives its
worst corner and, where it ran more than once, the range over the corners or samples.

### Rows of the specification (extracted word in the array)

| Row | Limit | Figure | Worst corner; range | Status |
|---|---|---|---|---|
| function_tt | at least 256 flags | 256 flags | tt | met |
| function | at least 256 flags | 256 flags | 5 corners, 256 at each | met |
| search_time | at most 5 ns | 2.449 ns | ss_cold; 1.230 to 2.449 ns over 5 corners | met |
| search_time_stretch | at most 3 ns | 2.449 ns | ss_cold | met (stretch) |
| ml_margin_match | at least 100 mV | 737.8 mV | ff_hot, 30 samples, 737.8 to 880.4 mV | met |
| ml_margin_miss | at least 100 mV | 704.4 mV | ss_cold, 30 samples, 704.4 to 808.9 mV | met |
| retention_snm_mean_ss | at least 60 mV | 533.4 mV | ss_cold at 1.62 V, 40 samples | met |
| retention_snm_sigma_ss | at most 187.5 mV | 19.4 mV | ss_cold at 1.62 V, 40 samples | met |
| retention_snm_mean_ff | at least 60 mV | 538.4 mV | ff_hot at 1.62 V, 40 samples | met |
| retention_snm_sigma_ff | at most 187.5 mV | 12.9 mV | ff_hot at 1.62 V, 40 samples | met |
| retention mean - 4 sigma (goals) | at least 60 mV | 456.0 mV (ss_cold), 486.7 mV (ff_hot) | 40 samples each | met |
| sleep_current | at most 3 uA | 0.371 uA (0.065 from VDD, 0.306 through CLK) | ff_hot | met |
| sleep_current_stretch | at most 1 uA | 0.371 uA | ff_hot | met (stretch) |
| wake_time | at most 80 ns | 69.34 ns | ss_cold; 68.17 to 69.34 ns over 5 corners, CLK at 70 MHz | met |
| wake_bits_kept | at least 256 bits | 256 bits | 5 corners | met |
| search_energy | at most 12 pJ | 6.54 pJ | tt | met |
| model_search_time | at most 15 % | no run | - | not in this run: the model came later; doc/model.md gives 2.7 to 3.6 % from signoff sim |
| logic_bench | at most 0 checks | no run | - | open: the sequencer's bench is not built |
| logic_reset | at most 0 outputs | no run | - | open: the reset test is not built |
| flow_routing, flow_slack_slow, flow_slack_fast | 0 violations, slack at least 0 ns | no run | - | open: the flow is not built |

### Own rows of the configuration (extracted word in the array)

| Row | Limit | Figure | Worst corner; range | Status |
|---|---|---|---|---|
| search_cells_kept | at most 0 bits | 0 bits | 5 corners | met |
| sl_rise | at most 0.4 ns | 0.338 ns | ss_cold, 10 samples, 0.327 to 0.338 ns | met |
| wake_match_low, sleep_match_low | at most 0 flags | 0 flags | 5 corners | met |
| wake_no_write | at most 50 % of VDD | 1.33 % | fs_hot; 0.31 to 1.33 % | met |
| wake_no_early_strobe, wake_post_faults | at most 0 | 0 strobes, 0 faults | 5 corners | met |
| sleep_steps_time | at most 60 ns (six periods at 100 MHz) | 51.12 ns | ss_cold; 50.12 to 51.12 ns | met |
| clamp_step_current | at most 200 uA | 74.4 uA | ff_hot; 35.4 to 74.4 uA | met |
| wake_early_bits_kept | at least 256 bits | 256 bits | 5 corners | met |
| wake_early_vdd_droop (lowest VDD at the macro in the strong step, 1 ohm and 1 nH supply) | at least 98 % of VDD | 99.58 % | fs_hot; 99.58 to 99.88 % | met |
| wake_early_peak_current (greatest 1 ns mean in the strong step) | at most 5 mA | 0.966 mA | ss_cold; 0.140 to 0.966 mA | met |
| wake_early_no_early_strobe, wake_early_post_faults | at most 0 | 0 strobes, 0 faults | 5 corners | met |
| wake_latched_bits_kept | at least 256 bits | 256 bits | ss_cold, ff_hot | met |
| wake_latched_no_write | at most 50 % of VDD | 0.92 % | ff_hot; 0.45 to 0.92 % | met |
| wake_latched_match_low, wake_latched_no_early_strobe, wake_latched_post_faults | at most 0 | 0 | ss_cold, ff_hot | met |

### The drawn word alone (signoff/word.toml)

| Item | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| DRC (KLayout deck and Magic's full rules) | 0 errors | 0 | - | pass |
| LVS against the word's schematic | match | match | - | pass |
| ml_miss_fall, extracted word and bench drivers only | at most 0.6 ns | 0.375 ns | ss_cold; 0.179 to 0.375 ns over tt, ss_cold, ff_hot | met |
| tcam_word.area_um2 | binds nothing | 529.4 um2 | - | figure |

The planted faults were caught in the same run: the search-line driver with its widths swapped fails sl_rise
(0.766 ns at ss_cold, all 10 samples outside), the read stacks left without their contact to the match line fail
the word's LVS, and the sequencer's old clock gate fails its Icarus test. The crossings of the supply, temperature
and MIM ranges are in doc/crossings.md (outside CI, revision c049248).

![Search bench at tt: CLK and four of the sixteen MATCH pins](doc/plots/search.png)

![Hold butterfly of one mismatch sample at ss_cold, 1.62 V](doc/plots/butterfly.png)

Both plots were drawn by `tools/plots.py` from the folders of the CI run of 818b2d4 (the search bench at tt, and
sample 1 of the retention bench at ss_cold). The short step on every MATCH pin at 0 ns is the start of the search bench
without an operating point, where VDD is at full supply while every other node starts at 0 V; the first edge comes
at 10 ns, and the bench checks that no flag moves from there to the first search. The layout plot,
doc/plots/word_layout.png, is drawn by `make layout-plot`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| CLK | input | operation and sequencer clock, at most 100 MHz, high and low times at least 4 ns each; at least 70 MHz where the 80 ns wake-up time must hold; may run in power-down |
| RST_N | input | asynchronous reset of the sequencer, leaves the macro powered down |
| WAKE | input | asynchronous level: high requests operation, low requests power-down; power-down is complete (READY low, clamps on, headers and footer off) at most six CLK periods after WAKE falls |
| READY | output | operations are accepted |
| SE, KEY[7:0] | input | search enable and key, captured at the CLK rising edge |
| WE, ADDR[3:0] | input | write enable and row |
| WDATA[7:0], WCARE[7:0] | input | digit values and care bits (a care bit of 0 stores X) |
| MATCH[15:0] | output | 1 where the word matches, changed once per search and held until the next one, 0 from power-down until the first search after wake-up |

SE and WE on the same edge perform the write alone, and a cycle with neither moves no line and no flag.

The sequencer counts CLK edges, so the wake-up time is the wait from WAKE to the first usable rising edge, four CLK
periods, and the search. At 70 MHz with WAKE just after a falling edge, the worst case, that is about 66.9 ns before
the search; the wake bench runs there, with the shortest high time that the pins allow (4 ns), and then at 100 MHz
through power-down, where the six periods of the pin table leave the analog steps the least time. Below about
58 MHz the 80 ns wake-up time is not met. A running CLK in power-down reaches only an always-on gate ahead of the
periphery, and the sleep current counts the charge that it draws through the CLK pin.

## Running it

The main job builds the netlists and runs the search bench at the typical corner:

    make sim

The tests of the measurement code and of the generators:

    make test

`make all` builds the xschem netlists of the leaf cells, the sequencer's gate netlist and the drawn word (Magic, from
layout/tcam_word.tcl, with the word's schematic for LVS) into build/. CI
(`.ci/run`) installs what it needs, runs the tests, then `signoff run` on every configuration in signoff/ and prints
signoff/pending.

Outside CI (doc/crossings.md was made on revision c049248 and not rerun since: its wake bench kept CLK at 70 MHz
through power-down and bounded sleep_steps_time at 85 ns, six of those periods, and started 7 ns later; its sleep
window was 20 ns later; its search program had two more idle cycles before the first write):

    make layout-plot     # redraws doc/plots/word_layout.png from the drawn word
    make undershoot      # the match-line undershoot analysis of the design review
    make crossings       # the block benches at the crossings of the ranges, written to doc/crossings.md

`make crossings` runs `CROSSING_JOBS` simulations at a time (2 unless given), one ngspice thread each. Its runs of
2026-12-25 (doc/crossings.md) took 179 simulation core-minutes in all, so about an hour and a half on two cores.
No other simulation should run beside CI.

There are two sign-off configurations: signoff/easematch.toml for the macro, with the extracted word in every bench,
and signoff/word.toml for the drawn word alone (DRC, LVS, extraction and one bench). The planted faults that CI
applies to a copy are the patches in tests/faults/ (a circuit), tests/layout/ (the layout script) and tests/logic/
(the sequencer).

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice, xschem and Yosys.
The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells: xschem schematics and the scripts that type them out |
| spice/ | the SPICE levels above the leaves; tcam_array, tcam_core and input_stage are typed out by scripts |
| layout/ | the Magic script of the drawn word and the script of its plot |
| rtl/ | the wake-up sequencer in SystemVerilog, and the real-number model of the macro (rtl/model/) |
| benches/ | ngspice decks for the benches of the configuration (with the model bench's search sequence in SystemVerilog), and their shared includes (macro.sp with its drivers and loads, the start states, and the stored patterns typed out by tools/gen_patterns.py) |
| easematch/ | measurement code read by the benches' post scripts, and the command benches (retention, model) |
| tools/ | generators and the synthesis script |
| tests/ | pytest tests, and the planted faults (faults/, layout/, logic/) |
| signoff/ | the sign-off configurations (easematch.toml, word.toml), the locked limits, the pending list, and crossings/ for make crossings |
| doc/ | the design review table, the notes on design failures, the crossings table, the model's notes, and the plots of the results |
