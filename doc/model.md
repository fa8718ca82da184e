# Real-number model

The model is the macro at its pins in SystemVerilog, run in Icarus (rtl/model/easematch_model.sv). It holds the real
sequencer, wake_seq, and replaces the analog blocks by real-valued nodes whose timing follows from a handful of block
parameters. Every parameter is a module parameter with its typical value as the default, and a plusarg of the same
name overrides it at run time. The model bench gives it the parameters of its corner this way.

## Nodes and equations

The periphery supply `vddp` is a charge balance on the VDDP capacitance. Each header step acts as its saturation
current until its own drop falls below I/G, and as the conductance G from there on. The hold device pulls VDDP to
0 V in the same way while both steps are off.

Each match line `ml[w]` starts from VDDP at the search line's half point and falls as

    C_ml dV/dt = -(n I_stack - I_keeper)    above the trip
    C_ml dV/dt = -n I_stack                 below it, where the sense has turned the keeper off

for n mismatched digits. The replica word has n = 1, so its ML reaches the trip after

    t_ml = C_ml (VDDP - V_trip) / (I_stack - I_keeper)

The strobe follows by t_strobe, which holds the sense inverter and the strobe chain. At the strobe every flag takes
ML below the trip as a miss, and MATCH settles t_flag_rise or t_flag_fall later. The search time is therefore

    t_search = t_clk_ev + t_sl + t_ml + t_strobe + max(t_flag_rise, t_flag_fall)

The ML precharge starts at the later of CLK falling and the strobe and recharges with I_precharge. Storage powers up
unknown, so a search of a word never written gives an unknown flag. The clamp presets the flags and holds MATCH at 0.

## Parameters

| Parameter | Meaning | Block run | tt |
|---|---|---|---|
| i_stack | one read stack, harmonic mean from VDDP down to the trip | DC sweep of the ML of the extracted word, SL0 high less SL0 low | 229 uA |
| i_keeper | keeper, mean over the same swing | the same sweep with SL0 low | 6.5 uA |
| i_precharge | precharge device, harmonic mean from 0 V to 90% of VDDP | the same sweep with PCH_N low | 123 uA |
| c_ml | ML capacitance over the swing | triangle on the ML, rising and falling currents at each level | 36.4 fF |
| v_trip | sense trip | ML where MISS crosses half VDDP in the sweep | 0.929 V |
| i_weak, g_weak | weak header step | DC sweep of VDDP at 0 V and 90% of VDD | 640 uA, 1.01 mS |
| i_strong, g_strong | strong header step | both steps on, less the weak step | 26.1 mA, 41.5 mS |
| i_hold, g_hold | VDDP hold device | both steps off, at VDD and 10% of VDD | 174 uA, 0.33 mS |
| c_vddp | header decoupling and drains | triangle on VDDP of the header cell | 1.89 pF |
| t_clk_ev | CLK to the evaluate phase, 16 search-line drivers and the replica's on EV | two searches, worst | 0.206 ns |
| t_sl | EV to a search line of the array at half VDDP, array load | two searches, worst | 0.140 ns |
| t_strobe | replica ML at the trip to STROBE into 16 flag clocks | two searches, worst | 0.343 ns |
| t_flag_rise, t_flag_fall | STROBE to MATCH within 10% of its rail into four sky130_fd_sc_hd__inv_1 | first and second search | 0.419 ns, 0.412 ns |

## Model bench

The command bench `model` (easematch/model.py) runs three ngspice decks through the corner's header and netlist,
with the extracted word in every one:

- benches/model_lines.sp sweeps and ramps the ML of a forced word and the VDDP of the header cell,
- benches/model_path.sp runs two searches through clock_phase, sixteen search-line drivers with the array's load,
  match_timing and two match_flag cells, with MATCH rising in the first and falling in the second,
- benches/model_search.sp is the transistor search, a matching and a one-digit-miss word of the mlmargin bench
  searched twice so that MATCH both rises and falls.

The model then runs benches/model_search_tb.sv, which wakes the macro, writes the same two words and searches them.
Search time is taken from CLK at half supply to the last MATCH pin within 10% of its rail, and the error is the
model's search time against the transistors', in percent. A failed simulation, a wrong flag in either search or a
figure that cannot be read stops the bench with a non-zero exit.

## Results

Each row is one run of `signoff sim signoff/easematch.toml model --corner CORNER --out build/work/model_final_CORNER`
on revision bdc8082. CPU time is that of the whole run on one core.

| Corner | Model (ns) | Transistors (ns) | Error (%) | CPU (s) |
|---|---|---|---|---|
| tt | 1.250 | 1.289 | 3.0 | 21 |
| ss_cold | 1.940 | 2.002 | 3.1 | 21 |
| ff_hot | 0.961 | 0.988 | 2.7 | 19 |
| sf_cold | 1.694 | 1.757 | 3.6 | 17 |
| fs_hot | 1.129 | 1.161 | 2.7 | 18 |

The model is short by about 3% at every corner, and nearly all of it is in the ML. In the path deck the replica ML
took 255 ps at ss_cold and 180 ps at tt from the search line's half point to the trip, against the model's 190 and
142 ps. The model lets the stack draw its full current from that half point, while the stack still gains current as
its search line rises to the top.

The transistor search of this bench is the one-word search path of the mlmargin bench. At ss_cold it gave 2.00 ns,
against 2.443 ns from the search bench in the CI run of e3cbbb1, whose clock passes the always-on gate and whose
inputs pass the input stage. The model is compared with the transistors on the same path.

## Limits

- c_vddp holds the header cell alone, not the gates and wells of the periphery, so the model's VDDP ramp is faster
  than the macro's. No row judges it.
- Writes take effect at the edge, with no wordline timing.
- A search edge before the last search has precharged is not modelled; the pins allow none.

## Planted fault

The fault replica_strobe_without_margin (tests/faults/) searches the replica word straight from EV and takes its
sense output as the strobe. Its [[fault]] entry is judged by the model bench's own row model_path_flags. In a
patched copy at ss_cold (`signoff sim signoff/easematch.toml model --corner ss_cold`, revision 8aad6b3 with the
row added), the model bench printed t_strobe 0.274 ns (0.535 ns without the fault) and a model search time of
1.729 ns (1.940 ns), and flags_wrong 2, because its transistor search read the one-digit miss as a match; with a
wrong flag it prints no transistor search time, so model_search_time fails for want of its figure. The mlmargin
bench on a patched copy of revision bdc8082 gave ml_margin_miss 39.8 mV in the worst of 30 samples, which fails
that row as well; the fault entry names the model bench's row because 30 mismatch samples cost about five times
as much.
