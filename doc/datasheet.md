# easematch datasheet

easematch is a 16-word by 8-digit ternary CAM hard macro for SKY130, built from 1.8 V devices only. A search
compares an 8-digit key with all 16 words at once and returns 16 match flags a few nanoseconds after the CLK
rising edge. Each stored digit is 0, 1 or X (matches either key bit). The macro keeps its contents in a power-down
mode that cuts the periphery off its supply, and a wake-up sequencer brings it back in a weak and a strong header
step.

Each ternary digit is two read-decoupled 8T cells. Their read stacks, gated by the search lines, form the NOR
pulldown of the word's match line, so a search never touches a storage node. The periphery sits behind a PMOS
header, the array latches sit on a source-biased NMOS footer, and always-on NMOS clamps hold the wordlines, search
lines and MATCH pins low while the periphery is off.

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

CLK reaches clock_phase through an always-on clock gate beside the sequencer (an AND with WEAK_ON and a kit
clock-gating latch enabled by READY), so a running CLK charges no gate of the powered-off periphery.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| CLK | input | operation and sequencer clock, at most 100 MHz, high and low times at least 4 ns each, at least 70 MHz where the 80 ns wake-up time must hold (the wake bench's CLK, with the shortest high time and WAKE just after a falling edge), may run in power-down |
| RST_N | input | asynchronous reset of the sequencer, which leaves the macro powered down; must be held low while VDD comes up, because the sequencer's registers have no power-on reset |
| WAKE | input | asynchronous level: high requests operation, low requests power-down |
| READY | output | operations are accepted |
| SE | input | search enable, captured at the CLK rising edge |
| KEY[7:0] | input | search key, captured at the CLK rising edge |
| WE | input | write enable, captured at the CLK rising edge |
| ADDR[3:0] | input | row to write |
| WDATA[7:0] | input | digit values to write |
| WCARE[7:0] | input | care bits to write (a care bit of 0 stores X) |
| MATCH[15:0] | output | 1 where the word matches; changes once per search and holds until the next one; 0 from power-down until the first search after wake-up |

Every synchronous input passes a transparent-low latch (sky130_fd_sc_hd__dlxtn_1) that closes on the rising CLK
edge, so its setup and hold are taken against that edge. RST_N and WAKE are asynchronous. WAKE is synchronized
by two flip-flops in the sequencer, and RST_N clears the sequencer at once, so neither has a setup or hold time.

## Operation

| Edge with READY high | SE | WE | Result |
|---|---|---|---|
| search | 1 | 0 | MATCH[15:0] take the result of KEY against all 16 words |
| write | x | 1 | word ADDR takes WDATA and WCARE; MATCH holds |
| idle | 0 | 0 | no line moves, MATCH holds |

SE and WE on the same edge perform the write alone. An operation is performed only at an edge at which READY was
already high before the edge.

The cells power up in random states, and no reset clears them. A word that has not been written since VDD came up
holds random digits, so it matches keys at random. Every word that a search can reach must be written first. The
real-number model gives X on the MATCH pin of such a word. Power-down keeps the contents, so this holds only after
VDD itself comes up.

### Search

```
CLK     ______/~~~~~~~~~~~~~~~\______________/~~~~~~~~
SE,KEY  --X=========X---------------------------------   (X: may change)
               tsu  |  th
                    |<->|
EV      ____________/~~~~~\___________________________   (internal, evaluate phase)
MATCH   ============X=======================X==========
                    |<-- tCM -->|              held until the next search
```

The key is latched at the rising edge. The evaluate phase raises the search lines, every mismatching word
discharges its match line, and the replica word's strobe clocks the 16 flag registers. MATCH changes once, tCM
(CLK to MATCH) after the edge, and holds until the next search.

### Write

```
CLK     ______/~~~~~~~~~~~~~~~\___________
WE,ADDR --X=========X---------------------
WDATA,WCARE
WPH     _______/~~~~~~~~~~~~~~~\__________   (internal, write phase, ends with CLK low)
WL[ADDR]________/~~~~~~~~~~~~~~~\_________
MATCH   ==================================   (unchanged)
```

The write phase lasts the CLK high time, so a high time of at least 4 ns is needed at every corner.

### Wake-up

```
WAKE    ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
CLK     ~~~\___/~~~\___/~~~\___/~~~\___/~~~\___/~~~\___/~~~
edge           1       2       3       4       5
WEAK,FOOT  ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~   (at once, no clock)
VDDP    ___/''''''''''''''''''~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~   (weak step ramp)
STRONG  ___________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~   (edge 3)
READY   ___________________________________/~~~~~~~~~~~~~~~~~~~~~   (edge 4, clamps released)
SE=1    ==================================================X=====   search at edge 5
MATCH   ___________________________________________________X====
```

A rising WAKE turns the footer and the weak header on at once. The sequencer synchronizes WAKE at edges 1 and 2,
turns the strong header on at edge 3, and raises READY and releases the clamps at edge 4. Edge 5 is the first
edge at which READY is already high, so a user can hold SE high through wake-up and the first search happens
there. The wake-up time is therefore the wait for edge 1, four CLK periods and the search, and it grows with the
CLK period (see the section on the wake-up time below).

### Power-down

```
WAKE    ~~~\_______________________________________________
CLK     ~\___/~~~\___/~~~\___/~~~\___/~~~\___/~~~\___/~~~
edge         1       2       3       4       5
READY   ~~~~~~~~~~~~~~~~~~~~~~~~~\_________________________   (edge 3)
CLAMP   _________________________________/~~~~~~~~~~~~~~~~   (edge 4, MATCH driven to 0)
STRONG,WEAK,FOOT ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______   (edge 5, VDDP decays)
```

Power-down runs only through the synchronized WAKE: READY falls, the clamps turn on one edge later (MATCH goes
to 0 and is held there), then both headers and the footer turn off. It is complete at most six CLK periods after
WAKE falls, and CLK must run until then. In power-down CLK may keep running. The sequencer stops its own clock
and the always-on gate keeps CLK away from the periphery.

## Electrical characteristics

The table holds every row of the specification and every own row of the configurations. For each row it gives
the limit, the figure that signoff judged (the worst value, or the statistic of a mean or sigma row), and the
least, typical (tt) and greatest value over the corners and mismatch samples of the runs named above it. The
status is signoff's own verdict in that run, and "on the schematic" is how `signoff sim` words a verdict when any block
of the bench is a schematic.

The corners are tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C, resistors and MIM high), ff_hot (1.98 V, 85 C,
resistors and MIM low), sf_cold (1.62 V, -40 C) and fs_hot (1.98 V, 85 C). A source of "extracted word, schematic
periphery" means that the 16 words of the array and the replica word are the drawn word, extracted with its
wiring capacitance (signoff's extraction was present in the run folder), and every other block is its schematic
with estimated wire loads. The kit's standard cells inside those blocks (the input latches and delay cells, the
always-on clock gate, the flag registers of match_flag and the sequencer's gates) are the kit's netlists, which
carry no junction areas and none of the cells' own wiring. The search time, CLK to MATCH, search energy and
power-down current figures therefore leave that capacitance out.

Every figure of the table comes from the runs listed at its head. A row that holds fewer corners than the five
is configured so, with its reason in the configuration, and the generator stops when a run judged a row at other
corners than its configuration names.

<!-- electrical begin -->
Generated by tools/datasheet.py from the runs named below. Edit the generator and not this table.

- CI run of 46bba63 on 2026-12-26: `signoff run`, values written 2026-12-26 15:23 UTC
- CI run of 46bba63 on 2026-12-26, word: `signoff run`, values written 2026-12-26 15:23 UTC
- CI run of 46bba63 on 2026-12-26, array: `signoff run`, values written 2026-12-26 15:23 UTC

| Row | Limit | Judged | Min | Typ (tt) | Max | Corners | Samples | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | at least 256 flags | 256 | 256 | 256 | 256 | tt | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| function | at least 256 flags | 256 | 256 | 256 | 256 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| search_time | at most 5 ns | 2.421 | 1.217 | 1.539 | 2.421 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| search_time_stretch | at most 3 ns (stretch) | 2.421 | 1.217 | 1.539 | 2.421 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met (stretch, gates nothing) |
| ml_margin_match | at least 100 mV | 897.5 | 897.5 | - | 1020 | ff_hot | 30 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| ml_margin_miss | at least 100 mV | 729.8 | 729.8 | - | 825.2 | ss_cold | 30 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| retention_snm_mean_ss (mean) | at least 60 mV | 531.6 | 531.6 | - | 531.6 | ss_cold vdd=1.62 | 40 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| retention_snm_sigma_ss (sigma) | at most 187.5 mV | 17.33 | 17.33 | - | 17.33 | ss_cold vdd=1.62 | 40 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| retention_snm_mean_ff (mean) | at least 60 mV | 536.3 | 536.3 | - | 536.3 | ff_hot vdd=1.62 | 40 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| retention_snm_sigma_ff (sigma) | at most 187.5 mV | 11.23 | 11.23 | - | 11.23 | ff_hot vdd=1.62 | 40 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_current | at most 3 uA | 0.3708 | 0.3708 | - | 0.3708 | ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_current_stretch | at most 1 uA (stretch) | 0.3708 | 0.3708 | - | 0.3708 | ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met (stretch, gates nothing) |
| wake_time | at most 80 ns | 69.31 | 68.15 | 68.49 | 69.31 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_bits_kept | at least 256 bits | 256 | 256 | 256 | 256 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| search_energy | at most 12 pJ | 6.457 | 6.457 | 6.457 | 6.457 | tt | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| model_search_time | at most 15 % | 7.596 | 2.752 | 5.004 | 7.596 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | model against a transistor search | CI run of 46bba63 on 2026-12-26 | met |
| logic_bench | at most 0 checks | 0 | 0 | 0 | 0 | tt | none | sequencer RTL in Icarus | CI run of 46bba63 on 2026-12-26 | met |
| logic_reset | at most 0 outputs | 0 | 0 | 0 | 0 | tt | none | sequencer RTL in Icarus | CI run of 46bba63 on 2026-12-26 | met |
| flow_routing | at most 0 violations | 0 | 0 | 0 | 0 | tt | none | sequencer gates, OpenROAD | CI run of 46bba63 on 2026-12-26 | met |
| flow_slack_slow | at least 0 ns | 0.4311 | 0.4311 | 0.4311 | 0.4311 | tt | none | sequencer gates, OpenROAD | CI run of 46bba63 on 2026-12-26 | met |
| flow_slack_fast | at least 0 ns | 0.1721 | 0.1721 | 0.1721 | 0.1721 | tt | none | sequencer gates, OpenROAD | CI run of 46bba63 on 2026-12-26 | met |
| search_cells_kept | at most 0 bits | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| model_path_flags | at most 0 flags | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | model against a transistor search | CI run of 46bba63 on 2026-12-26 | met |
| sl_rise | at most 0.4 ns | 0.352 | 0.3326 | - | 0.352 | ss_cold | 10 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| ml_margin_match_all | at least 100 mV | 800.1 | 800.1 | 916.2 | 1026 | tt, ss_cold, ff_hot, sf_cold, fs_hot | 10 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| ml_margin_miss_all | at least 100 mV | 633.9 | 633.9 | 863.1 | 1062 | tt, ss_cold, ff_hot, sf_cold, fs_hot | 10 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| strobe_lead | at least 110.5 ps | 158.1 | 158.1 | 211.5 | 325.2 | tt, ss_cold, ff_hot, sf_cold, fs_hot | 10 | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_match_low | at most 0 flags | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_match_low | at most 0 flags | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_no_write | at most 50 % | 1.322 | 0.3079 | 0.7675 | 1.322 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_latched_bits_kept | at least 256 bits | 256 | 256 | - | 256 | ss_cold, ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_latched_no_write | at most 50 % | 0.9233 | 0.4467 | - | 0.9233 | ss_cold, ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_latched_match_low | at most 0 flags | 0 | 0 | - | 0 | ss_cold, ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_steps_time | at most 60 ns | 51.12 | 50.12 | 50.4 | 51.12 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| clamp_step_current | at most 200 uA | 77.52 | 37.46 | 45.66 | 77.52 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_early_bits_kept | at least 256 bits | 256 | 256 | 256 | 256 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_early_vdd_droop | at least 98 % | 99.56 | 99.56 | 99.76 | 99.88 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_early_peak_current | at most 5 mA | 0.8991 | 0.1353 | 0.2085 | 0.8991 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_early_no_early_strobe | at most 0 strobes | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_early_post_faults | at most 0 faults | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_no_early_strobe | at most 0 strobes | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_post_faults | at most 0 faults | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_latched_no_early_strobe | at most 0 strobes | 0 | 0 | - | 0 | ss_cold, ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| wake_latched_post_faults | at most 0 faults | 0 | 0 | - | 0 | ss_cold, ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| energy_flags_low | at most 0 flags | 0 | 0 | 0 | 0 | tt | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| energy_strobe_span | at least 69.5 and at most 70.5 ns | 70 | 70 | 70 | 70 | tt | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_clamps_on | at least 90 % | 100 | 100 | - | 100 | ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_strong_off | at least -0.2 and at most 0.2 V | 0.0003883 | 0.0003883 | - | 0.0003883 | ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_weak_off | at least -0.2 and at most 0.2 V | 0.002535 | 0.002535 | - | 0.002535 | ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| sleep_clock_stopped | at least -0.2 and at most 0.2 V | 9.384e-06 | 9.384e-06 | - | 9.384e-06 | ff_hot | none | extracted word, schematic periphery | CI run of 46bba63 on 2026-12-26 | met |
| replica_lag | at least 0 ps | 15.42 | 15.42 | - | 28.52 | ss_cold, sf_cold, ff_hot | none | extracted array alone | CI run of 46bba63 on 2026-12-26, array | met |
| dummy_line_load | at least 2 % | 3.724 | 3.724 | - | 9.449 | ss_cold, sf_cold, ff_hot | none | extracted array alone | CI run of 46bba63 on 2026-12-26, array | met |
| ml_miss_fall | at most 0.6 ns | 0.3397 | 0.1676 | 0.2229 | 0.3397 | tt, ss_cold, ff_hot | none | extracted word alone | CI run of 46bba63 on 2026-12-26, word | met |

| Goal | Bound | Figure | Run |
|---|---|---|---|
| retention_snm_m4s_ss_mv | at least 60 | 462.3 | CI run of 46bba63 on 2026-12-26 |
| retention_snm_m4s_ff_mv | at least 60 | 491.4 | CI run of 46bba63 on 2026-12-26 |
<!-- electrical end -->

The 3 ns stretch search time (search_time_stretch) is met on the kit's netlists of its standard cells only.

## Input timing

We take the setup and hold time of each input bus against the rising CLK edge at the pins, through the real input
stage, the always-on clock gate and clock_phase, by bisection (`make timing`, outside CI). The bench
(benches/analysis/timing.sp, run by easematch/timing.py) holds the input stage, clock_phase, the header and footer
switched on, the 48 line drivers, match_timing, two drawn words with their flags and four inverter loads each, and
the other 14 words as lumped gate and wire loads. Every pin is driven by a kit buffer from a source with 0.1 ns
edges, and CLK runs at 100 MHz with a 5 ns high time. The transient is limited to 50 ps steps with trtol 2, as in
the search bench.

Each run holds five CLK edges: a first search, then the edges at which SE, WE and the data buses are judged. Every
bus has its own offset in the same run, so one bisection step moves all six. A reference run with every change 2 ns
away from its edge sets the delay, width and window of the phases. The bisection then runs 8 steps between 2 ns on
the safe side and 1.5 ns on the wrong side of the edge, about 14 ps apart, after checking that the wrong end fails
for every bus. The figures are the pins' half-supply crossings against the CLK pin's, at the last passing step.

A step passes for a bus when:

- SE and WE: the phase that they select (EV for a search, WPH for a write) rises at most 10 % of its reference
  delay late and stays high for at least 90 % of its reference width, or stays below 10 % of the supply where no
  operation was latched.
- KEY, ADDR, WDATA and WCARE: every node that the bus drives into the array drivers (KEYL and KEYN, the 16
  decoded rows, DA and DB) is within 10 % of its rail, at the value that the edge must latch, throughout the
  window in which its phase is above 10 % of the supply in the reference run.

Both directions of every bus are taken in the same step (for example KEY0 rising while KEY1 falls), and a bus
passes only when all of its checks pass. A negative setup time means that the data may change after the edge,
and a negative hold time that it may change before it.

<!-- timing begin -->
Generated by tools/datasheet.py from doc/timing.json, which `make timing` writes.

Command: `signoff sim benches/analysis/timing.toml timing --corner ss_cold,ff_hot -j 2 --out build/analysis/timing` on revision e23fa2d.

| Pin | Setup at ss_cold (ns) | Setup at ff_hot (ns) | Hold at ss_cold (ns) | Hold at ff_hot (ns) |
|---|---|---|---|---|
| SE | 0.408 | 0.296 | 0.166 | -0.035 |
| WE | 0.320 | 0.268 | 0.179 | -0.036 |
| KEY | 0.188 | 0.199 | 0.166 | -0.022 |
| ADDR | 0.625 | 0.405 | 0.166 | -0.036 |
| WDATA | 0.390 | 0.296 | 0.166 | -0.036 |
| WCARE | 0.350 | 0.281 | 0.166 | -0.036 |

| CLK to MATCH (ns) | ss_cold | ff_hot |
|---|---|---|
| rise, fastest | 2.211 | 1.109 |
| rise, slowest | 2.213 | 1.111 |
| fall, fastest | 2.374 | 1.131 |
| fall, slowest | 2.374 | 1.133 |

| Run | ss_cold | ff_hot |
|---|---|---|
| date | 2026-12-26 | 2026-12-26 |
| simulations (bisection steps) | 20 (8) | 20 (8) |
| resolution (ns) | 0.014 | 0.014 |
| ngspice time (min) | 27.4 | 25.5 |
<!-- timing end -->

Every synchronous input passes a kit delay cell (sky130_fd_sc_hd__dlygate4sd3_1) ahead of its latch. The latches
close on LATCH_N, which CLK reaches through the always-on AND, the kit clock-gating latch, the latch gate of
clock_phase and its LATCH_N driver into 31 latch gates, and the delay cell keeps the data behind that path. The
hold times of the buses therefore lie within about 15 ps of each other at a corner, at most 0.18 ns at ss_cold and
below zero at ff_hot, under the 0.3 ns after the edge at which a user's flip-flop on the same CLK changes its
output. The setup times are at most 0.63 ns (ADDR, whose decoded row must settle before the write phase opens the
wordline), well inside the 4 ns low time of CLK.

The CLK to MATCH delays come from the reference runs, at the half-supply crossing of the pin into four inverter
loads. They run about 0.05 to 0.2 ns below the search time of the electrical table, which is taken on the whole
array to the last flag settled within 10 % of its rail.

Without the delay cells, in the runs of revision 48e0a1a, the hold times were 0.45 to 0.47 ns at ss_cold, 0.29 to
0.32 ns at tt and 0.24 to 0.25 ns at ff_hot, so an input launched by a flip-flop on the same edge could be taken
into the current operation at the slow corner.

## Wake-up time against the CLK period

The sequencer counts CLK edges, so the wake-up time is the wait from WAKE to edge 1, four CLK periods to the first
usable edge, and the search:

    t_wake = t_low + 4 T + t_search

The worst case is WAKE rising just after a falling edge. A WAKE that rises while CLK is high passes the sequencer's
clock gate as an early edge and takes edge 1 at once, so the wait is the CLK low time t_low, which is T - 4 ns at
the shortest allowed high time. A CLK of 50 % duty cycle waits only T/2.

We hold the wake-up time 4 ns under its 80 ns limit. The real-number model's bench (benches/analysis/wake_period_tb.sv,
run by `make wake-period`) writes a word, powers the macro down, and raises WAKE 0.5 ns after a falling edge, as the
transistor wake bench does, with SE held high and the key of that word, then takes the time to its MATCH pin. It
runs at the model bench's ss_cold parameters, and the edge count beside it takes t_search from the search bench at
ss_cold. Both come from the runs named below the table, and the model's figure at 70 MHz is held against the
transistor wake bench, which runs there.

<!-- wake begin -->
Generated by tools/datasheet.py from doc/wake_period.json, which `make wake-period` writes.

| CLK (MHz) | Period (ns) | Edge count bound (ns) | Model (ns) | Within 76 ns |
|---|---|---|---|---|
| 100.0 | 10.00 | 47.9 | 47.3 | yes |
| 80.0 | 12.50 | 60.4 | 59.8 | yes |
| 70.0 | 14.29 | 69.4 | 68.7 | yes |
| 66.7 | 15.00 | 72.9 | 72.3 | yes |
| 64.5 | 15.50 | 75.4 | 74.8 | yes |
| 62.5 | 16.00 | 77.9 | 77.3 | no |
| 60.6 | 16.50 | 80.4 | 79.8 | no |
| 58.8 | 17.00 | 82.9 | 82.3 | no |
| 50.0 | 20.00 | 97.9 | 97.3 | no |
| 40.0 | 25.00 | 122.9 | 122.3 | no |
| 30.0 | 33.30 | 164.4 | 163.8 | no |
| 20.0 | 50.00 | 247.9 | 247.3 | no |
| 10.0 | 100.00 | 497.9 | 497.3 | no |

Slowest CLK that meets 80 ns with 4 ns of margin: 63.5 MHz (period 15.74 ns), from the model in Icarus at the ss_cold parameters of the CI run of 46bba63 on 2026-12-26, held 4 ns under the limit, 12 bisection steps (41 runs in all).
The edge count with the 2.421 ns search of that run gives 64.0 MHz (period 15.62 ns).
At 70 MHz the model gives 68.72 ns, and the transistor wake bench gave 68.49 ns at tt, 69.31 ns at ss_cold, 68.15 ns at ff_hot, 68.98 ns at sf_cold, 68.32 ns at fs_hot (CI run of 46bba63 on 2026-12-26).
<!-- wake end -->

The slowest CLK that keeps the 4 ns margin is about 64 MHz by the model and the edge count, but the transistors have
run only at 70 MHz. The pin table therefore states 70 MHz as the slowest CLK at which the 80 ns wake-up time holds,
where the transistor wake bench leaves more than 10 ns of margin at every corner.

![Wake-up time against the CLK period](plots/wake_period.png)

## Crossings of the ranges

The block benches were run once, outside CI, at the crossings of the supply, temperature and MIM ranges that the
corners leave out: slow and cold, fast and hot, and slow and hot at 1.62 V, fast and cold at 1.98 V, the skewed
processes at the opposite temperature, and the MIM and resistors against the transistors. The crossings report
(`make crossings`) was made on revision d5641e5, whose circuits are this release's, with the extracted word,
dummy cell and tie row. Every crossing met every row of the sleep, mlmargin (30 samples), wake and retention
(10 samples) benches, and the search bench, run at the two crossings with the latest strobe, met its rows too.
The tightest figures were:

| Figure | Crossing | Value | Limit |
|---|---|---|---|
| search time | ss, -40 C, 1.62 V | 2.421 ns | at most 5 ns |
| wake-up time | ss, -40 C, 1.62 V (and with MIM and resistors low) | 69.31 ns | at most 80 ns |
| match margin, all digits matching | fs, -40 C, 1.62 V | 694.5 mV | at least 100 mV |
| match margin, one digit mismatched | sf, 85 C, 1.62 V | 689.4 mV | at least 100 mV |
| strobe lead over a one-digit-miss MISS | ff, -40 C, 1.98 V | 145.7 ps | at least 110.5 ps |
| retention SNM, mean less four sigma | sf, 85 C, 1.62 V | 445.5 mV | at least 60 mV |
| power-down current | ff, 85 C, 1.98 V, MIM and resistors high | 0.371 uA | at most 3 uA |
| power-down steps | ss, -40 C, 1.62 V | 51.12 ns | at most 60 ns |

## Area

Area binds nothing. The cell, the word and the array are drawn, and the periphery is an estimate from its
netlists. The compact 8T cell of Release 0.4 is 2.52 x 4.41 um under ordinary logic rules, against 4.6 x 6.55 um
(30.1 um2) before, and its words tile in rows mirrored about their shared VDD and VSS edges. Release 0.3's word was
529.4 um2 (CI run of e3cbbb1 on 2026-12-25).

A word's bounding box holds the n-well and implant overhangs that tiled neighbours share, so the word's pitch area
is the one that adds up in an array. The array's figure is the drawn array itself, with its dummy column, tie row
and replica word, and the whole-macro estimate counts it once.

<!-- area begin -->
Generated by tools/datasheet.py from the runs named below. Edit the generator and not this table.

| Part | Area (um2) | How it is known |
|---|---|---|
| tcam_cell8t, one drawn cell | 11.11 | drawn, 2.52 x 4.41 um, the pitches of layout/tcam_word.tcl |
| tcam_word, pitch in the tiled array | 198.5 | drawn, 45.02 x 4.41 um, 16 cells and ml_sense at the row pitch of layout/tcam_word.tcl |
| tcam_word, bounding box | 205.1 | drawn, tcam_word.area_um2 of CI run of 46bba63 on 2026-12-26, word, with the n-well and implant overhangs that tiled words share |
| tcam_word_stack, three mirrored words | 603.9 | drawn, tcam_word_stack.area_um2 of CI run of 46bba63 on 2026-12-26, word |
| tcam_array: 16 words, dummy column, tie row and replica | 3837.1 | drawn, tcam_array.area_um2 of CI run of 46bba63 on 2026-12-26, array |
| kit standard cells (input stage, CLK gate, sequencer) | 1829 | estimate: the kit's LEF sizes, no routing |
| VDDP decoupling MIM | 900 | estimate: the plate of the schematic's capacitor |
| other periphery devices | 806 | estimate: the drawn word's area per device, which the periphery's wider devices will exceed |
| whole macro | about 7400 | estimate, not drawn; area binds nothing |
<!-- area end -->

## Against Release 0.4

The figures of Release 0.4 come from the runs named in doc/previous_release.toml, and this release's from the
runs named at the head of the electrical table. Each is the worst over the corners of its row.

<!-- previous begin -->
Generated by tools/datasheet.py from the runs named below. Edit the generator and not this table.
The previous release's figures are those of doc/previous_release.toml.

| Figure | Release 0.4 | Run | This release | Run |
|---|---|---|---|---|
| search time, worst corner | 2.46 ns (ss_cold) | CI run of daf7750 | 2.421 ns (ss_cold) | CI run of 46bba63 on 2026-12-26 |
| search energy | 6.376 pJ (tt) | CI run of daf7750 | 6.457 pJ (tt) | CI run of 46bba63 on 2026-12-26 |
| strobe lead over the latest one-digit-miss MISS, worst corner and sample | 172.2 ps (ff_hot) | signoff sim of mlmargin on ba147c3 with the strobe-lead measurement added, five corners, 10 samples each | 158.1 ps (ff_hot) | CI run of 46bba63 on 2026-12-26 |
<!-- previous end -->

## Model agreement

The real-number model (easematch_model) is compared with the transistors on search time at each corner. The
model bench runs its own transistor search of the search path at the same corner and prints the error of the
model's search time against it as model.t_search_error_pct, which the specification bounds at 15 %.

<!-- model begin -->
Generated by tools/datasheet.py from the runs named below. Edit the generator and not this table.

| Corner | model.t_search_error_pct | Compared with | Run |
|---|---|---|---|
| tt | 5.004 % | the model bench's own transistor search of the search path at tt | CI run of 46bba63 on 2026-12-26 |
| ss_cold | 6.343 % | the model bench's own transistor search of the search path at ss_cold | CI run of 46bba63 on 2026-12-26 |
| ff_hot | 4.947 % | the model bench's own transistor search of the search path at ff_hot | CI run of 46bba63 on 2026-12-26 |
| sf_cold | 7.596 % | the model bench's own transistor search of the search path at sf_cold | CI run of 46bba63 on 2026-12-26 |
| fs_hot | 2.752 % | the model bench's own transistor search of the search path at fs_hot | CI run of 46bba63 on 2026-12-26 |
<!-- model end -->

## Known limits

- The macro's benches simulate tcam_word from its extraction (its 16 cells, match line and sense). The drawn
  array (tcam_array) is judged in its own configuration, with the replica lag as its one row. Every other block (line drivers,
  clock_phase, match_timing's margin chain, match_flag, input stage, header, footer, clamps and the sequencer's
  gates) is its schematic or the kit's cell netlist. The kit's cell netlists carry no junction areas and none of
  the cells' own wiring, so the search time, CLK to MATCH, search energy and power-down current figures leave
  that capacitance out. The bit and search lines between the words get their wire from the extracted words.
  PCH_N, EV, WPH, STROBE and LATCH_N carry estimated wire loads along the array edge (tools/gen_levels.py: met2 at
  minimum width over substrate, about 0.078 fF/um, over the array's width or height from the cell pitches), and
  the short runs from the drivers to the array edge are not modelled.
- The macro's area above is an estimate; nothing but the word and the array has a layout, so there is no LEF or
  Liberty view.
- The replica lag is judged without mismatch, on a capacitance-only extraction of the array, where every word sees
  the same lumped line. Mismatch between the replica and a real word is held by the margin rows and the strobe-lead
  row. The dummy line's 2 % margin over the heaviest array line stands for the wire resistance that the extraction
  leaves out (a 4.5 um metal1 jog and two vias, about 11 ohm), an estimate from the kit's sheet and via resistances.
- The lag bench's write is seen moving the stored digit 7 at ff_hot and sf_cold. At ss_cold the cells powered up
  already holding it, so there the write is not shown to move a cell.
- The real-number model leaves out mismatch, the rise of a stack's current while its search line is still rising
  (so it is about 3 % fast at every corner), the match line's undershoot, supply droop, leakage, the charge drawn
  in power-down and the wordline timing of a write, which takes effect at the edge. Its VDDP capacitance is the
  header cell's alone, so its VDDP ramp is faster than the macro's. It models the search and wake-up timing with
  currents, capacitances and delays taken per corner from block runs.
- The sequencer's clock gate has no gating check. Its enable can fall while CLK is high, after the edge that turns
  the strong header off (simulated on the transistors in every wake run) and when a WAKE pulse ends within one high
  phase, where only the synchronizer's first flip-flop can change (simulated only in the logic bench, in Icarus).
- The sequencer's routed netlist is timed at the kit's nearest Liberty views, ss at 1.60 V and ff at 1.95 V, each
  at -40 C and 100 C, not at 1.62 V and 1.98 V.
- The setup and hold bench lumps 14 of the 16 words; the search bench, which runs all 16 drawn words, gives the
  search time that the specification judges.
- Noise is not simulated (ngspice devices are silent in transient).

## Plots

<!-- plots begin -->
Generated by tools/datasheet.py from doc/plots/sources.json, which tools/plots.py writes.

- plots/butterfly.png: ss_cold, 1.62 V, sample 1, CI run of 46bba63 on 2026-12-26, drawn from files written 2026-12-26
- plots/margin.png: ss_cold, sample 1, CI run of 46bba63 on 2026-12-26, drawn from files written 2026-12-26
- plots/search.png: tt, CI run of 46bba63 on 2026-12-26, drawn from files written 2026-12-26
- plots/wake.png: tt, CI run of 46bba63 on 2026-12-26, drawn from files written 2026-12-26
- plots/word_layout.png: the drawn word, from `make layout-plot`
- plots/wake_period.png: `make wake-period`
<!-- plots end -->

![Search bench at tt: CLK and four of the sixteen MATCH pins](plots/search.png)

![Match lines of the margin bench at the strobe](plots/margin.png)

![Wake-up: VDDP, READY and MATCH](plots/wake.png)

![Hold butterfly of one mismatch sample at ss_cold, 1.62 V](plots/butterfly.png)

![The drawn word](plots/word_layout.png)
