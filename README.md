# easematch

easematch is a 16-word by 8-digit ternary CAM hard macro for SKY130 with 1.8 V devices only. A search compares an
8-digit key with all 16 words at once and returns 16 match flags a few nanoseconds after the CLK rising edge. It
serves the always-on event path of an imaging sensor, and it sleeps most of the time in a power-down mode that keeps
its contents.

Each ternary digit is two read-decoupled 8T cells. Their read stacks, gated by the search lines, form the NOR pulldown
of the word's match line, so a search never touches a storage node. The periphery sits behind a PMOS header (a weak
and a strong step, with a small NMOS pair that holds VDDP at 0 V while both steps are off), the array latches sit on a source-biased NMOS footer, and always-on NMOS clamps hold the wordlines,
search lines and MATCH pins low while the periphery is off.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| CLK | input | operation and sequencer clock, at most 100 MHz, high and low times at least 4 ns each |
| RST_N | input | asynchronous reset of the sequencer, leaves the macro powered down |
| WAKE | input | asynchronous level: high requests operation, low requests power-down |
| READY | output | operations are accepted |
| SE, KEY[7:0] | input | search enable and key, captured at the CLK rising edge |
| WE, ADDR[3:0] | input | write enable and row |
| WDATA[7:0], WCARE[7:0] | input | digit values and care bits (a care bit of 0 stores X) |
| MATCH[15:0] | output | 1 where the word matches, changed once per search and held until the next one, 0 from power-down until the first search after wake-up |

SE and WE on the same edge perform the write alone, and a cycle with neither moves no line and no flag.

## Results

RESULTS

## Running it

The main job builds the netlists and runs the search bench at the typical corner:

    make sim

The tests of the measurement code and of the generators:

    make test

`make all` builds the xschem netlists of the leaf cells and the sequencer's gate netlist into build/. CI
(`.ci/run`) installs what it needs, runs the tests, then `signoff run` on every configuration in signoff/ and prints
signoff/pending.

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice, xschem and Yosys.
The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells: xschem schematics and the scripts that type them out |
| spice/ | the SPICE levels above the leaves; tcam_array, tcam_core and input_stage are typed out by scripts |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice decks, one for each bench of the configuration |
| easematch/ | measurement code read by the benches' post scripts |
| tools/ | generators and the synthesis script |
| tests/ | pytest tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
