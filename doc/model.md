# Real-number model

The model is the macro at its pins in SystemVerilog, run in Icarus (rtl/model/easematch_model.sv). It holds the real
sequencer, wake_seq, and replaces the analog blocks by real-valued nodes. Their timing is computed from physical
quantities of the blocks: drive currents, capacitances, the sense trip and the delays of plain logic gates at their
loads. The model bench measures every one of them at its corner and passes each as a plusarg of its own name. A
parameter that is not given is named in the log and stops the model, which has no defaults. The logic bench, which
judges the sequencer and not the timing, gives the model a stated set of tt figures from
benches/logic/model_timing.txt.

## Equations

A search starts at the CLK edge. EV follows after t_clk_ev, and the search-line NAND of each driver switches
t_sl_gate later. From there the model integrates its nodes in steps of 1 ps.

Each search line charges through its driver's pull-up, a saturation current that turns into a conductance near
VDDP. The pull-up turns on linearly over t_sl_edge, the fall of the NAND's output from half VDDP to 10%:

    C_sl dV_sl/dt = s(t) min(I_sl, G_sl (VDDP - V_sl))
    C_sl = 16 C_sl,word + C_sl,runon + C_sl,driver      for an array line of digits 1 to 7
    C_sl = C_sl,replica                                 for the replica's dummy line

The lines of digits 1 to 7 run on through the tie row into the replica row, so they carry the replica word and the
tie row (C_sl,runon) as well as the 16 words of the array. These are the heaviest lines, and the model times every
array word's stacks on one of them.

A read stack follows its search line by the alpha-power law, and each match line falls through its mismatched stacks
against the keeper, which MISS turns off:

    I(V_sl) = I_stack ((V_sl - V_stack) / (VDDP - V_stack))^alpha_stack
    C_ml dV_ml/dt = -(n I(V_sl) - I_keeper)        while MISS < VDDP/2
    C_ml dV_ml/dt = -n I(V_sl)                     after

MISS rises by the sense's pull once the match line is below the trip:

    C_miss dV_miss/dt = I_sense ((V_trip - V_ml) / (V_trip/2))^alpha_sense

The replica word has exactly one stack on, on the dummy line, while its other seven digits store X on the array's
lines. STROBE follows its MISS at half VDDP by t_strobe_chain, and at the strobe
every word whose MISS is above half VDDP is flagged as a miss. MATCH settles t_flag_rise or t_flag_fall later. The
match lines precharge from the later of the strobe and CLK falling, with I_precharge into C_ml.

The periphery supply VDDP is a charge balance on c_vddp. Each header step is its saturation current until its drop
falls below I/G and the conductance G from there on, and the hold device pulls VDDP to 0 V in the same way while both
steps are off. Storage powers up unknown, so a search of a word never written gives an unknown flag.

## Parameters

Every parameter comes from a block on its own next-stage load, in benches/model_word.sp, benches/model_lines.sp or
benches/model_gates.sp.
Capacitances are small-signal figures at 1 GHz, averaged over several levels of the node, unless a triangle ramp is
named. The figures are those of `signoff sim` of the model bench on revision 2960a38 at tt and ss_cold, with the
compact word and the replica on the array's lines. Those runs swept their sources at DC; the decks now ramp each
source slowly in a transient instead (see Model bench).

| Parameter | Meaning | Block run | tt | ss_cold |
|---|---|---|---|---|
| i_stack | one read stack with its line at VDDP, harmonic mean from VDDP to the trip | DC sweep of the ML of the extracted word, SL0 high less SL0 low | 229.5 uA | 166.5 uA |
| v_stack, alpha_stack | stack current against its search line | DC sweep of SL0 with the ML held at 75% of VDDP, through a quarter and half of the full current | 0.811 V, 0.996 | 0.868 V, 1.027 |
| i_keeper | keeper, mean from VDDP to the trip | the ML sweep with SL0 low | 6.48 uA | 4.16 uA |
| i_precharge | precharge device, harmonic mean from 0 V to 90% of VDDP | the ML sweep with PCH_N low | 123.2 uA | 73.2 uA |
| c_ml | ML over the swing | triangle ramp on the ML | 29.34 fF | 29.69 fF |
| v_trip | sense trip | ML where MISS crosses half VDDP in the sweep | 0.929 V | 0.786 V |
| i_sense, alpha_sense | sense pull on MISS held at half VDDP, at half and three quarters of the trip | DC sweep of the ML of a held word | 127.7 uA, 1.10 | 44.8 uA, 2.19 |
| c_miss | MISS with the strobe delay's input and an unclocked flag register's | held word, MISS at three levels | 8.31 fF | 7.65 fF |
| c_sl_word | one word on a search line, mean of a line over a stack that conducts and one that does not | word deck, SL0 and SLB0 | 2.07 fF | 2.06 fF |
| c_sl_driver | driver output and its clamp | idle sl_driver | 5.18 fF | 5.84 fF |
| c_sl_replica | replica's dummy line: its driver and clamp, 16 dummy cells, the tie row and the replica word | idle match_timing, on its line | 49.10 fF | 48.78 fF |
| c_sl_runon | replica word and tie row on a line of digits 1 to 7 | idle match_timing, on its SL1 | 3.96 fF | 3.96 fF |
| i_sl, g_sl | driver pull-up at 0 V and near VDDP | DC sweep of an sl_driver output with its NAND on | 698.6 uA, 0.958 mS | 400.2 uA, 0.748 mS |
| i_weak, g_weak | weak header step | DC sweep of VDDP of the header cell | 640.4 uA, 1.009 mS | 341.0 uA, 0.756 mS |
| i_strong, g_strong | strong header step | both steps on, less the weak step | 26.09 mA, 41.5 mS | 13.46 mA, 31.0 mS |
| i_hold, g_hold | VDDP hold device | both steps off | 174.4 uA, 0.328 mS | 116.9 uA, 0.287 mS |
| c_vddp | header decoupling and drains | triangle ramp on VDDP of the header cell | 1.888 pF | 2.113 pF |
| t_clk_ev | clock_phase, CLK to EV into 16 driver inputs, the replica's and the EV clamp | gate deck | 0.207 ns | 0.317 ns |
| t_sl_gate, t_sl_edge | driver NAND, EV to its output at half VDDP, and on to 10%, its line loaded with 16 c_sl_word | gate deck | 0.054 ns, 0.039 ns | 0.071 ns, 0.042 ns |
| t_strobe_chain | strobe_delay into 16 flag clocks and the EV reset of clock_phase, input ramp of 150 ps | gate deck | 0.203 ns | 0.276 ns |
| t_flag_rise, t_flag_fall | match_flag, STROBE to MATCH within 10% of its rail into four sky130_fd_sc_hd__inv_1 | gate deck | 0.415 ns, 0.407 ns | 0.649 ns, 0.697 ns |

No parameter is a delay of the composed path. The array line's 16 words in the NAND's load are 16 times the
c_sl_word just measured, so a redrawn word reaches the model through its extraction alone.

The replica's dummy line is the heavier one. At tt it is 49.10 fF against 42.25 fF for a line of digits 1 to 7
(16 c_sl_word, c_sl_runon and c_sl_driver), 16% more, because every dummy gate sees a channel on VSS while a word's
search device does so only where its data device is on.

## Model bench

The command bench `model` (easematch/model.py) runs four ngspice decks through the corner's models and netlist,
with the extracted word in each:

- benches/model_word.sp gives the search-line capacitance of one word.
- benches/model_search.sp is the transistor search. A matching and a one-digit-miss word are searched twice, so
  that MATCH both rises and falls, through clock_phase, the drivers, match_timing and the flags. VDDP comes from
  power_header with both steps on. The other 14 words load each search line with 14 times the word's capacitance,
  and the lines of digits 1 to 7 also carry the replica word and the tie row of match_timing.
- benches/model_lines.sp sweeps and ramps the word, the header cell and a word with its ML and MISS on sources.
  Each sweep, here and in the gate deck, is a ramp of one source over 100 us in a transient with a step of at most
  1/180 of it, not a DC sweep: under the HSPICE compatibility mode that the kit's models are run in, ngspice solves
  every point of a DC sweep as a new operating point, which made the bench take over 6 minutes at tt, not 1 min 45 s.
  At tt the line and header figures of the ramps were within 0.1 % of those of DC sweeps of the same deck, and the
  model's error was 5.00 % either way.
- benches/model_gates.sp runs the logic blocks at their loads and the driver and replica lines.

The transistor search runs after the word deck, and its wrong flags are printed as flags_wrong (row
model_path_flags). A wrong flag
ends the bench there, so model_search_time fails for want of its figure. The model then runs
benches/model_search_tb.sv, which wakes the macro, writes the same two words and searches them. Search time is taken
from CLK at half supply to the last MATCH pin within 10% of its rail, and the error is the model's search time
against the transistors', in percent (row model_search_time, at most 15%). The bench also prints each segment of
the model and of the transistor search. A failed simulation, a missing probe or parameter, or a figure that cannot
be read stops the bench with a non-zero exit.

## Segments against the transistors

From the model bench of the same run. The transistor segments are the worst of the two searches. The replica's
segments set the strobe, and the array line (EV to one of its search lines at half VDDP) sets only whether a real
miss is seen.

| Segment | Model, tt (ns) | Transistors, tt (ns) | Model, ss_cold (ns) | Transistors, ss_cold (ns) |
|---|---|---|---|---|
| CLK to EV | 0.207 | 0.208 | 0.317 | 0.315 |
| EV to the replica line at half VDDP | 0.137 | 0.154 | 0.191 | 0.225 |
| replica line to its ML at the trip | 0.161 | 0.184 | 0.229 | 0.264 |
| ML at the trip to MISS at half VDDP | 0.086 | 0.101 | 0.129 | 0.176 |
| MISS to STROBE | 0.203 | 0.201 | 0.276 | 0.285 |
| STROBE to MATCH rising, settled | 0.415 | 0.427 | 0.649 | 0.668 |
| STROBE to MATCH falling, settled | 0.407 | 0.427 | 0.697 | 0.670 |
| EV to an array line at half VDDP | 0.128 | 0.148 | 0.179 | 0.219 |
| Search time | 1.208 | 1.274 | 1.839 | 1.968 |
| Error | 5.2% | | 6.5% | |

Three of the segments are block delays measured at the reference path's own loads: CLK to EV, MISS to STROBE and
STROBE to MATCH. Together they make up 0.825 of the 1.208 ns at tt and 1.290 of the 1.839 ns at ss_cold (68% and
70%, with MATCH falling setting the search time there), and the agreement row sees them as measured. What the
model computes from its equations, the search line, the match line and MISS, is 0.383 ns at tt and 0.549 ns at
ss_cold, about 30% of the search time. A 15% error in the search time is therefore an error of about 50% in
those segments, and the row cannot catch a smaller one.

The search line is 11% short at tt and 15% at ss_cold. The driver's pull-up is taken with its gate at 0 V and ramped
in over the NAND's fall to 10%, while the transistor's gate is still settling below that. The replica's match line
is 13% short at both corners and its sense 15% and 27%. Seven of the replica's search lines now rise in every
search, and their coupling lifts its match line while the stack pulls it down, which the model leaves out. The
flags are within 5%. The same run gave 5.0% at ff_hot, 7.6% at sf_cold and 2.7% at fs_hot.

## Sensitivity

The model was rerun in Icarus on the parameters of the CI run of daf7750 with one parameter scaled
(`python3 -m easematch.model --rerun build/signoff/easematch/spec/model/CORNER NAME=FACTOR`), against the same
transistor search:

| Parameters | Model, tt (ns) | Error, tt | Model, ss_cold (ns) | Error, ss_cold |
|---|---|---|---|---|
| as measured | 1.262 | 3.1% | 1.939 | 4.7% |
| no match line (c_ml = 1e-18 F) | 1.021 | 21.6% | 1.598 | 21.5% |
| i_stack halved | 1.420 | 9.1% | 2.177 | 7.0% |
| c_ml doubled | 1.410 | 8.3% | 2.163 | 6.3% |

Without a match line the row fails at both corners. Halving the stack current moves the search time by 158 ps at tt
and 238 ps at ss_cold. Faults that act only on the computed segments pass the row, as the share above leads one to
expect. A model bench at tt on revision 54a3383 (`signoff sim signoff/easematch.toml model --corner tt`, the same
parameters and transistor search as the CI run of daf7750 to four digits), rerun the same way, gave:

| Parameters, tt | Model (ns) | Error |
|---|---|---|
| as measured | 1.262 | 3.1% |
| no MISS node (c_miss times 1e-3) | 1.188 | 8.8% |
| i_stack doubled | 1.177 | 9.6% |
| c_ml times 1e-3 | 1.040 | 20.1% |
 With the Release 0.3 word (revision 0bb21c9) the same checks gave 22.9% and 22.6% without a
match line.

## Limits

- VDDP droops during a search (to 1.722 V at tt and 1.561 V at ss_cold in the transistor search), while the model's
  lines charge from the VDDP of the search's start.
- The transistor search holds two extracted words, and the other 14 are a linear capacitor on each search line.
  Their stacks draw no current from the line and their match lines are not there. Fourteen more extracted words
  took 156 s of CPU time and 2.6 GB at tt, against 13 s for the deck as it is.
- The strobe delay is timed from a 150 ps input ramp. The MISS of an array word carries the replica's c_miss, which
  holds the strobe delay's input beside the flag register's.
- c_vddp holds the header cell alone, not the gates and wells of the periphery, so the model's VDDP ramp is faster
  than the macro's. No row judges it.
- Writes take effect at the edge, with no wordline timing, and a search edge before the last search has precharged
  is not modelled; the pins allow none.

## Planted faults

The fault replica_strobe_without_margin (tests/faults/) searches the replica word straight from EV and takes its
sense output as the strobe, with the dummy line's driver and the strobe delay left out. On a patched copy of
revision 9dba692 at ss_cold the transistor search read the one-digit miss as a match (flags_wrong 2, row
model_path_flags missed), and model_search_time had no figure, since the bench stops before the model.

The fault sl_driver_widths_swapped, which sl_rise catches, moves the model's own figures. On a patched copy of
revision 2a82e28 (compact word) at ss_cold the block run gave i_sl 147 uA against 400 uA, and the model's search
time rose from 1.939 to 2.326 ns (the transistors from 2.034 to 2.404 ns), so the model follows the slower
driver and model_search_time still holds at 3.2 %.

A single slip, the margin pair left out of strobe_delay, failed no row before the strobe-lead row. On a patched copy
of revision daf7750 at ss_cold the block run gave t_strobe_chain 0.156 ns (0.377 ns without the slip), the model
1.721 ns (1.939 ns) and the transistors 1.813 ns (2.034 ns), an error of 5.1 %, and both flags read right, because
the strobe comes earlier in the model and in the transistors alike. With the replica on the array's lines the same
slip fails strobe_lead at ff_hot: mlmargin with 10 samples on a patched copy of revision 9dba692 gave a lead of
97.3 ps against the row's 110.5 ps (3 of 10 samples below it), while the miss margin stayed at 770 mV or more.
