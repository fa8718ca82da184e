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

Every figure below is from one run of `signoff run signoff/easematch.toml`, made by `.ci/run` on a clean clone of
revision 148a77f on 2026-12-25, on the schematic: first-cut transistors, estimated wire loads, no drawn or extracted
layout. The sign-off step of that run took 2483 s on 8 cores, and its verdict was SIGNOFF OPEN: every failed row is
one whose part is not built yet, listed in signoff/pending. The worst corner of each row is named; mismatch rows
give the sample count.

| Row | Limit | Figure | Worst corner, samples | Status |
|---|---|---|---|---|
| function_tt | at least 256 flags | 256 flags | tt | met |
| function | at least 256 flags | 256 flags at every corner | 5 corners | met |
| search_time | at most 5 ns | 2.047 ns (1.027 at ff_hot) | ss_cold | met on the schematic; the extracted word is not built |
| search_time_stretch | at most 3 ns | 2.047 ns | ss_cold | met on the schematic |
| ml_margin_match | at least 100 mV | 731.6 mV | ff_hot, 30 samples | met |
| ml_margin_miss | at least 100 mV | 700.9 mV | ss_cold, 30 samples | met |
| retention_snm_mean_ss | at least 60 mV | 533.3 mV | ss_cold at 1.62 V, 40 samples | met |
| retention_snm_sigma_ss | at most 187.5 mV | 16.4 mV | ss_cold at 1.62 V, 40 samples | met |
| retention_snm_mean_ff | at least 60 mV | 538.8 mV | ff_hot at 1.62 V, 40 samples | met |
| retention_snm_sigma_ff | at most 187.5 mV | 11.2 mV | ff_hot at 1.62 V, 40 samples | met |
| retention mean - 4 sigma (goals) | at least 60 mV | 467.8 mV (ss_cold), 494.0 mV (ff_hot) | 40 samples each | met |
| sleep_current | at most 3 uA | 0.074 uA | ff_hot | met |
| sleep_current_stretch | at most 1 uA | 0.074 uA | ff_hot | met |
| wake_time | at most 80 ns | 46.58 ns | ss_cold | met |
| wake_bits_kept | at least 256 bits | 256 bits | 5 corners | met |
| search_energy | at most 12 pJ | 5.27 pJ | tt | met |
| wake_match_low | at most 0 flags | 0 | 5 corners | met |
| sleep_match_low | at most 0 flags | 0 | 5 corners | met |
| wake_no_write | at most 50 % of VDD | 36.6 % | ss_cold | met |
| wake_latched_bits_kept | at least 256 bits | 256 bits | tt, ss_cold, ff_hot | met |
| wake_latched_no_write | at most 50 % of VDD | 37.7 % | ss_cold | met |
| wake_latched_match_low | at most 0 flags | 0 | tt, ss_cold, ff_hot | met |
| model_search_time | at most 15 % | no run | - | open: the model is not built |
| logic_bench | at most 0 checks | no run | - | open: the sequencer's bench is not built |
| logic_reset | at most 0 outputs | no run | - | open: the reset test is not built |
| flow_routing, flow_slack_slow, flow_slack_fast | 0 violations, slack at least 0 ns | no run | - | open: the flow is not built |

The planted fault of the sequencer's clock gate (a copy of wake_seq whose clock is enabled only by WAKE or not
asleep) was caught by its test in the same run.

![Search bench at tt: CLK and four of the sixteen MATCH pins](doc/plots/search.png)

![Hold butterfly of one mismatch sample at ss_cold, 1.62 V](doc/plots/butterfly.png)

Both plots were drawn by `tools/plots.py` from the folders of the same run (the search bench at tt, and sample 1 of
the retention bench at ss_cold).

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

Outside CI (doc/crossings.md was made on revision c049248, whose wake bench kept CLK at 70 MHz through power-down
and bounded sleep_steps_time at 85 ns, six of those periods; its wake-up differs only in starting 7 ns later):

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
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice decks, one for each bench of the configuration, and their shared includes (macro.sp with its drivers and loads, the start states, and the stored patterns typed out by tools/gen_patterns.py) |
| easematch/ | measurement code read by the benches' post scripts |
| tools/ | generators and the synthesis script |
| tests/ | pytest tests, and the planted faults (faults/, layout/, logic/) |
| signoff/ | the sign-off configurations (easematch.toml, word.toml), the locked limits, the pending list, and crossings/ for make crossings |
| doc/ | the design review table, the notes on design failures, the crossings table, and the plots of the results |
