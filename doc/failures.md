# Design failures

Short notes on what failed on the way, why, and what was changed.

## Search bench clock with zero-width edges
The stimulus generator printed PWL times with four significant digits, so an edge at 99.95 ns and 100.05 ns both
became 100 ns, and several clock edges had no rise time. The times are now printed with six digits.

## Array latches at their metastable point after the DC solution
The operating point of the whole macro put both nodes of every array latch at about 0.81 V. The 256 latches then drew
about 1.3 mA through the footer, which lifted VSSA to 53 mV before the first write. A symmetric latch has no preferred
state at DC, so the search bench now starts the array from a seeded random power-up pattern set by .ic, as silicon
would power up.

## Retention latches released to their metastable point
The first retention deck gave every array latch a .nodeset. The solver needed gmin stepping for the powered-down
core, and the stepping lost the nodesets, so every latch ended at about 1.25 V on both nodes and VSSA read 0.69 V at
the typical corner. The high node of every latch is now held at VDD by .ic through the operating point of a short
transient (a plain op ignores .ic), and the low node is left to the latch so that no forcing current reaches VSSA.
VSSA then reads 0.27 V at the typical corner and 1.8 V.

## Replica word floating in power-down
The wordline of the replica word in match_timing is VDDP, so in power-down nothing writes its 16 latches. The sleep
deck set the array by .ic but not the replica word, and its latches sat at their metastable point in the DC solution.
Their crowbar current lifted VSSA to 0.60 V at the typical corner. Every powered-down deck now holds the replica
latches in the state that its tied bit lines write.

## Butterfly sweep on the whole core
A DC sweep with the whole powered-down core in the deck took about 2 s a point, and the two butterfly curves need 650
points, so 80 retention samples would have taken hours. The retention bench now runs two decks for each sample: the
core's operating point, which gives VSSA, and the butterfly of one word whose VSSA sits on a source at that value.

## Parallel whole-macro runs out of memory
An ngspice run of the whole macro holds about 3.3 GB. Eight of them at once exceeded the 23 GB of the design machine
and the kernel killed one. Sign-off runs now take six cores (`signoff run -j 6`).

## Stored bits lost in the latched wake-up at the slow corner, a time-step artefact
The latched wake bench at ss_cold reported 28 of 256 stored bits changed, all in one 0.5 ns step at 21 ns, in six
rows at once, just as the cleared READY latch pulled the write phase down. A rerun of the same deck with a time step
of at most 50 ps keeps all 256 bits, and a short run that saved every wordline shows none above 4 mV, so no cell was
written: the default step of 0.5 ns let the solver land the array latches in the wrong state across the fast edge.
The wake and latched wake decks now limit the step to 50 ps. The other transient benches keep the default step of
their .tran line; no rerun of them with a finer step has been made.

## Retention operating point lost on a floating periphery rail
At the slow corner, -40 C, 3 of the 40 mismatch samples of the retention bench did not reach an operating point
within the bench's 20 minutes: Newton, dynamic and true gmin stepping and source stepping all failed on them, and the
transient fallback of ngspice ended 16 mV away from the other samples' VSSA. With both header steps off, VDDP was
tied to nothing but off devices, and at -40 C their leakage of femtoamperes left the whole periphery floating near
0 V, which the solver could not settle. Holding VDDP at 0 V by a source in a copy of one failing sample gave its
operating point in 16 s. A first fix, two minimum NMOS in series from VDDP to VSS gated by the gate drives of the two
header steps, solved the failing sample in about a minute with VDDP at 52 nV, but the node between the two devices
floated in turn while the macro was awake: the search bench's operating point at sf_cold failed dynamic gmin
stepping after 47 minutes. power_header now has one minimum NMOS from VDDP to VSS gated by the weak step's gate
drive; wake_seq keeps the weak step on whenever the strong one is on, so it conducts only when both are off.

## Search bench operating point of the awake macro at the cold corners
In the CI run of the previous revision, the search bench's operating point at sf_cold went through dynamic and true
gmin stepping and source stepping for about 70 of its 90 minutes before the transient began. The bench started with
WAKE high and RST_N low, so the operating point was that of the macro with the weak header step and the footer on,
and every cell held at both storage nodes. A starting guess of VDDP at VDD and VSSA at 0 V did not shorten it: a
rerun at sf_cold was still in dynamic gmin stepping after 9 minutes. The cause inside the awake state was not
isolated. The bench now starts powered down, as the wake bench does: WAKE low, VDDP held at 0 V, gmin 1e-15 S, the
replica word and the high node of every cell held through the operating point. WAKE rises at 5 ns and the macro
wakes up during the eight idle cycles before the first write. `signoff sim signoff/easematch.toml search --corner
sf_cold` then solved the operating point by dynamic gmin stepping within about 6 minutes and finished the bench in
about 17, with 256 flags correct and a search time of 1.80 ns.

## Clock gate whose latch ran in power-down
The first always-on clock gate ahead of clock_phase was a kit latch clock gate clocked by CLK itself. It cut the
charge drawn through the CLK pin from 23.8 fC to 7.2 fC a rising edge, but its own clock inverters toggled on every
edge and drew 1.0 uA from VDD, so the sleep bench at ff_hot gave 1.72 uA in all (0.999 uA from VDD and 0.720 uA
through CLK), against 0.074 uA from VDD before. The gate is now clocked by CLK and WEAK_ON through a kit AND, so
in power-down only that AND's input and the sequencer's own clock gate see CLK. The same bench then gave 0.506 uA
(0.130 uA from VDD, 0.376 uA through CLK).

## Replica strobe during the weak header step
The wake bench at tt gave one strobe before READY, 5 ns after WAKE, when VDDP passed about 1 V. A copy of the
bench that saved the phase nodes showed the cause. As VDDP rises at about 0.25 V/ns, every pull-up of the
periphery lags its supply, so EV, PCH_N, WPH, RDYL and the strobe chain all sit at 50 to 60 % of VDDP. PCH_N
half high left the replica match line near 0 V, and the sense and the strobe chain then rose with VDDP. The
same lag lifted the write phase to 26.5 % of VDD at tt.

Two repairs did not hold:
- A kit AND gate that held the READY input of clock_phase low while CLAMP was high lagged like the rest, and
  the strobe came as before.
- Clamps on EV, WPH and PCH_N held the write phase at 0.5 % of VDD, but at ss_cold the strobe chain itself
  floated high while VDDP passed 1.1 V, and early_strobes stayed at 1 in the wake and short-step benches.

A fifth clamp on STROBE removed it. The clamps are power_clamp instances gated by the full-swing CLAMP from the
always-on sequencer, so they do not lag, and clock_phase and match_timing keep their pins.
