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

## Time step of the benches
Each bench that reports a time, a bit or an energy was run at its slowest corner with its own maximum step and with a
tenth of it, on 2026-12-25; its step stands where the tenth moved no figure by 1% or more and changed no bit.

| Bench | Corner | Steps | Figures | Result |
|---|---|---|---|---|
| mlmargin, schematic word | ss_cold | 10 ps, 1 ps | margin_match 714.48, 714.46 mV; margin_miss 768.71, 768.43 mV | 10 ps kept |
| mlmargin, schematic word | ff_hot | 10 ps, 1 ps | margin_match 775.12, 775.29 mV; margin_miss 960.4, 957.4 mV (0.3%) | 10 ps kept |
| search, schematic word | ss_cold | 0.5 ns, 50 ps | t_search 2.0325, 2.0262 ns (0.3%); 256 and 256 flags; 0 and 0 cells wrong | 0.5 ns kept |
| word (ml_miss_fall), extracted word | ss_cold | 5 ps, 1 ps (the signoff sim deck rerun by hand with `.tran 5p 4n 0 1p`) | t_miss 0.37541, 0.37544 ns | 5 ps kept |
| search, extracted word, trtol 7 | ss_cold | 0.5 ns, 50 ps | t_search 2.5110, 2.4825 ns (1.1%); 256 and 256 flags; 0 and 0 cells wrong | not kept: see Search time that followed the truncation tolerance |
| search, extracted word, trtol 2 | ss_cold | 0.5 ns, 50 ps | t_search 2.4438, 2.4453 ns (0.06%); 256 and 256 flags; 0 and 0 cells wrong | 0.5 ns and trtol 2 kept |
| search, extracted word, trtol 4 | ss_cold | 0.5 ns, 50 ps | t_search 2.4773, 2.4810 ns (0.15%); 256 and 256 flags; 0 and 0 cells wrong | 0.5 ns and trtol 4 kept, against 2.4600 ns with trtol 2 (0.7%) |
| wake, extracted word | ss_cold | 200 ps, 20 ps | t_wake 69.338, 69.329 ns; t_sleep 72.546, 72.538 ns; clamp step 27.01, 27.07 uA (0.2%); peaks (1 ns mean) 0.1106, 0.1103 mA and 221.2, 219.3 uA (0.9%); lowest VDD 1.6182, 1.6175 V; 256 and 256 bits | 200 ps kept |
| wake_early, extracted word | ss_cold | 200 ps, 20 ps | weak step 17.296, 17.288 ns; t_wake 38.936, 38.901 ns; strong-step peak (1 ns mean) 0.9665, 0.9726 mA (0.6%); lowest VDD 1.6179, 1.6171 V; write phase 0.448, 0.448 % of VDD; WE latch peak 0.502, 0.508 V (1.1%, a voltage that no row reads: 0.3% of VDD); 256 and 256 bits | 200 ps kept |
| wake_latched, extracted word | ss_cold | 200 ps, 20 ps | t_wake 201.91, 201.90 ns; write phase 0.4466, 0.4479 % of VDD (0.3%); WE latch peak 1.1688, 1.1718 V (0.3%); strong-step peak 0.0633, 0.0629 mA (0.6%); lowest VDD 1.6179, 1.6176 V; 256 and 256 bits | 200 ps kept |
| sleep, extracted word | ff_hot | 0.5 ns, 50 ps | i_sleep 0.37067, 0.37073 uA; from VDD 0.064792, 0.064845 uA (0.08%); through CLK 3.0588, 3.0588 fC a rising edge | 0.5 ns kept |
| energy, extracted word | ss_cold | 0.5 ns, 50 ps | e_search 5.1338, 5.1707 pJ (0.7%); strobe span 69.983, 70.003 ns; no flag high | 0.5 ns kept |

The trtol 4 pair and its trtol 2 reference ran later, on the circuits of ba147c3 with the deck's trtol set for
each run (the cost notes below). The wake pair ran power-down at 70 MHz; the wake deck now runs CLK at 100 MHz from the first search on, and the
early-wake pair, which then ran on to power-down at 100 MHz (WAKE falling at 60.5 ns), gave t_sleep 51.119 and
51.104 ns at the two steps. The early and latched wake pairs ran on to power-down (WAKE falling at 60.5 and
220.5 ns). Both decks now end one period after the first search; rerun so at 200 ps the same day, they gave the
same wake-up figures to the last printed digit.

## Word layout: transistors placed off their marks
The layout script aligns each kit transistor by the diffusion that Magic finds inside it. It chose between n- and
p-diffusion by the first letter of the device name, and every kit name starts with sky130, so it searched the nfets
for p-diffusion, found none, and placed every nfet 0.365 um right of and 0.13 um above its mark. Magic's DRC then
reported metal1 spacing and n-diffusion to n-well errors in the right half of the latch. The layer is now chosen by
nfet in the name.

## Word layout: old cells reloaded by Magic
The first fix seemed to change nothing, because `load tcam_cell8t` read the .mag that the previous run had left in the
folder, and the new transistors were added beside the old ones. The make target now runs Magic in an emptied folder.

## Word layout: first DRC findings
- A cross-coupling poly contact was 0.21 um from the pull-up's p-diffusion, where licon.9 with psdm.5a needs 0.235 um.
  The pull-up row was moved up by 0.05 um.
- The cell's n-tap reached the cell's side, so at the ends of the row it was not enclosed by n-well (diff/tap.10). It
  now stops 0.18 um inside the cell.
- The gate contact of the keeper spans its 1 um length and came within 0.14 um of the metal1 that took the keeper's
  source to VDDP (met1.2). The keeper's source now joins the sense pull-up's source at diffusion height.
- The sense n-tap enclosed its contact by 0.10 um, where licon.7 needs 0.12 um. The tap was widened.

## Word layout: match-line wire load above the estimate
The first extraction gave the match line 23.8 fF of wiring against the 10 fF that the schematic assumed, 8.4 fF of it
to the VSSA rail 0.14 um away. The match-line rail was narrowed from 0.3 to 0.2 um, which leaves 0.24 um to VSSA, and
the extraction now gives 21.2 fF. The miss fall of the word bench at ss_cold went from 0.396 to 0.375 ns.

## Search-line driver over its budget with the drawn word
With the word drawn, a search line carries about 1.4 fF of extracted wire in every word, 22 fF down the column,
where the plan had counted 10 fF. The margin bench, its other 14 words' wire raised to 20 fF to match, gave an
evaluate-to-search-line rise of 0.394 to 0.404 ns at ss_cold over two samples, against the plan's 0.4 ns. The
pull-up of the search-line inverter in sl_driver went from 3.0 to 4.0 um, which gave 0.329 to 0.338 ns.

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

## Wake benches from the reset state
To save the operating point (about 1.6 minutes of a 6-minute run at ss_cold), the early-wake and latched wake
benches were tried from the reset state without one, as the search bench starts. With every node at 0 V at the
start, the header gates start at 0 V too, so both header steps conduct until the always-on drivers charge them:
VDDP stood at 0.20 V when WAKE rose in the early-wake bench and at 0.82 V in the latched wake bench, whose input
latches then came up at 0 (wel_peak_v 0.003 V against 0.51 V). Both benches judge the wake-up itself, so they
start from the powered-down operating point again. The energy bench, which wakes the macro before it measures
anything, starts from the reset state and gave the same energy (6.5417 against 6.5416 pJ at tt).

## Peak currents that followed the time step
The wake bench at ss_cold gave a peak supply current in the strong step of 0.249 mA with a 200 ps maximum step and
0.288 mA with 20 ps, and a clamp-step peak of 451 and 415 uA: the instant peak is set by where the solver put its
points. Both peaks are now the greatest mean over 1 ns, which gave 0.1106 and 0.1103 mA and 221.2 and 219.3 uA
from the same two runs.

## Sleep current that followed the time step
The sleep bench took the VDD current as the mean of the saved points and the CLK charge as the integral of the
positive part of the pin current. At ff_hot that gave 0.506 uA with a 0.5 ns step and with 50 ps, but 0.386 uA with
5 ps (0.130, 0.138 and 0.067 uA from VDD; 3.76, 3.69 and 3.19 fC a rising edge): the pin current ripples about
zero between the solver's points while CLK stands still, and the positive part kept every ripple. Both charges are
now counted by bench capacitors that integrate with the solver's own rule, the CLK current with its sign and only
while CLK rises and stays high, which gave 0.3707 uA at both steps (0.0648 uA from VDD and 3.06 fC a rising edge).

## Search time that followed the truncation tolerance
On the extracted word the search bench at ss_cold gave t_search 2.511 ns with a 0.5 ns maximum step, 2.511 with
0.2 ns, 2.483 with 50 ps, 2.443 with 20 ps and 2.427 with 10 ps, with 256 flags and no cell wrong in every run
(signoff sim, 2026-12-25): the 0.5 ns step missed the 1% bound against its tenth. Hand runs of the same deck cut
after the search at 300 ns, with the clock gate, the phases, the replica word and the strobe saved, put the
difference in the digital edges: CLK to the gated core clock took 396.6 ps with 0.5 ns and 367.9 ps with 20 ps,
the strobe came at 1772.7 and 1726.9 ps, and MATCH15 fell at 2437.4 and 2401.7 ps, while the match line and its
sense moved by the same amount as the clock that started them. The word bench alone, which has no such gate,
moved by less than 1% between 5 ps and 0.5 ns. ngspice's default truncation-error tolerance (trtol 7) lets the
solver take the steps of a fast cell edge too long; with trtol 2 and the 0.5 ns step the cut deck gave 374.9 ps,
1727.5 ps and 2398.9 ps, the figures of the 20 ps run, from 4496 points against 2782 (0.5 ns, trtol 7) and 15783
(20 ps). trtol 1 gave 2.435 ns on the whole bench but took 22 minutes against 11.5. The search bench now sets
trtol 2: 2.444 ns with the 0.5 ns step and 2.445 ns with 50 ps, in 16.7 minutes against 11.5.

## Crossings report stopped at the retention bench
`make crossings` of 2026-12-25 ran every bench, but its report stopped with "no deck in
build/crossings/ss_m40c_1v62/retention says where it ran". The report took the conditions of a run from the
first line of its deck, and signoff writes a command bench's conditions in a header (header.spice) whose first
line names the corner, not the process and the res and cap files. The report now reads the kit's corner, rescap,
.temp and supply lines of that header, each exactly once, and fails a run at any other crossing.

## Core-minute table stopped at the planted faults
The first CI run of 2026-12-25 ended its core-minute table with "faults/sl_driver_widths_swapped is not a
spec/BENCH/RUN folder": a planted fault keeps signoff's run of the patched copy (run.log.cmd) in faults/NAME, with
its simulations below it in run/spec/BENCH/RUN. The table now counts those simulations where they lie, skips the
wrapper, and counts a fault judged by a command by its own log.

## CI over its simulation budget
That CI run printed 206.8 simulation core-minutes against 200: search 84.1 (trtol 2, five corners of 15 to 19
minutes), wake 36.3, wake_early 22.9, retention 22.8, wake_latched 17.8, mlmargin with its fault 12.9, sleep 5.8,
energy 4.2. The search program now takes its first write at 50 ns (READY rose at 40.4 to 40.8 ns at every corner
in that run), the wake bench starts 7 ns sooner and runs power-down at 100 MHz, the early-wake bench starts 8 ns
sooner, the sleep window starts 20 ns sooner, and the latched wake rows run at the two extremes of the VDDP ramp.
The next CI runs printed 174.3 (818b2d4) and 188.8 (f79ba0e), with the same figures. The same early-wake run took 6.7 minutes alone and 3.9 to 4.4 beside five others,
so the total moves from run to run.

## Sequencer flow stopped in clock-tree synthesis
The first run of the sequencer through the stock OpenROAD flow ended with a segmentation fault in repair_timing
after clock-tree synthesis, while it tried to repair four setup misses of about 4.3 ns. The misses were in the
constraints: WAKE to WEAK_ON and FOOT_ON had a 2 ns bound, and a bound that ends at an output also takes that
output's 4 ns budget, so the path was asked to take -2 ns. The bound to those two outputs is now the budget plus
the 3 ns allowed inside. The flow then needs no setup repair, and it has not crashed since.

## Register paths through the clock-gate enable untimed
In OpenSTA the clock gate of wake_seq closes a loop: its enable is an OR of WAKE, the synchronizer and STRONG_ON,
whose registers are clocked by the gate's own output. The timer cut the loop at the three register inputs of that
OR, so the paths from the registers to WEAK_ON and FOOT_ON had no check at all. set_disable_timing on the gate's
enable arc does not change where the loop is cut, because OpenSTA finds loops before it applies that constraint.
The sign-off timing script now disconnects the enable pin of the gate in its own session, after reading the routed
database and before reading the constraints. The register paths to WEAK_ON and FOOT_ON are then timed (1.84 ns of
setup slack at the slow corner). The flow itself still times the design with the loop cut inside the OR.

## Flow report step hung in the image step
A later flow run stood still for about ten minutes in the last report step, after "Timing pin clkload0/X has a null net"
from the GUI that draws the report images, with no display attached. The images are not used, so the report step
now ends at its POST_FINAL_REPORT_TCL hook, after the parasitics and the final database are written.

## Model bench block deck in gmin stepping
The first model bench ran its DC sweeps of the match line and the header in the same deck as the search path, so
every sweep point solved the flag registers, the replica word and sixteen search-line drivers as well, and each of
the 1086 points went through dynamic gmin stepping: the deck took 3 minutes at tt. The sweeps now run in a deck of
their own with the forced word and the header alone, and the path in another, 2 s and 4 s at ss_cold.

## Match-line capacitance ramp short of the swing
The capacitance ramp of the model bench first topped out at VDDP, so its falling slope began a step below VDDP
and did not cover the swing up to VDDP, and the bench stopped. The triangle now tops out 5% above VDDP.

## Strobe-chain faults that failed no row
A planted fault was to shorten the strobe delay by one inverter pair. In a patched copy, signoff sim of mlmargin at
ss_cold without mismatch gave ml_margin_miss 664 mV, against 765 mV without the fault. At the slow corner the
replica's own sense takes about 160 ps from the trip to half swing, and the strobe buffer about 150 ps more, while a
one-digit miss falls from the trip to 0.2 V in about 250 ps, so the ML is far below the trip at the strobe with or
without the margin pair. Other single slips in the strobe path gave 616 mV (the replica's sense output as the
strobe, no delay cell), 652 mV (the replica's search line taken from EV) and 655 mV (every digit of the replica
mismatched). The planted fault now takes both of the first two and drops the replica's search-line driver. It gave
167 mV without mismatch, and 39.8 mV in the worst of 30 samples, 4 of them below the 100 mV of the specification.

## Match-line margin above the flag's need
With that fault, the model bench's transistor search at ss_cold without mismatch read the one-digit miss as a match,
while the mlmargin bench gave its ML 167 mV below the trip at the strobe. The margin is judged at the ML, but the
flag register samples MISS, which follows the ML through the sense inverter and must meet the register's setup
time. A margin near the specification's 100 mV therefore does not show a correct flag; the design holds about
700 mV at ss_cold, so nothing was changed.

## Input hold time longer than a flip-flop's output delay
The setup and hold bench (`make timing`, outside CI) of 2026-12-25 found hold times of 0.45 to 0.47 ns at ss_cold,
0.29 to 0.32 ns at tt and 0.24 to 0.25 ns at ff_hot for every synchronous input, against the 0.3 ns after the CLK
edge at which a user's flip-flop on the same clock changes its output. The input latches close on LATCH_N, which
CLK reaches through the always-on AND, the kit clock-gating latch, the latch gate of clock_phase and the LATCH_N
driver into 31 latch gates, while the data reach the latches straight from the pins. Every synchronous input now
passes a kit delay cell (dlygate4sd3_1) ahead of its latch. The same bench at ss_cold and ff_hot then gave hold
times of at most 0.179 ns and -0.022 ns, and setup times of at most 0.625 ns (ADDR). The search and wake benches at
ss_cold still met every row with the cells in (search time 2.443 ns, wake time 69.34 ns).

## CI over its simulation budget with six runs at a time
The first clean-clone CI run of this release (revision f917c5f, 8 cores, six simulations at a time) gave SIGNOFF
PASS for both configurations but printed 223.9 simulation core-minutes against 200: search 84.2, wake 48.3,
wake_early 30.7, retention 22.3, mlmargin 13.1, wake_latched 12.7, energy 4.6, model with its fault 4.3, sleep
2.7, flow 0.9. The wake runs took 5.8 to 11.6 minutes each with five of them side by side, while the same wake run
at ss_cold took 6.5 minutes the same evening with three other simulations beside it, and 6.8 minutes on average in
the CI run of f79ba0e. The whole-macro runs hold 3.3 GB each and slow each other down. CI now runs four at a time.

## Compact cell: cells placed off their origin
The first word built from the painted cell failed Magic's drc(full) with an n-well of 0.135 um at the row's start
and met2 spacing errors at every column port. `getcell` places a cell by its bounding box, and the cell saved
before it had DRC error paint 0.135 um left of its origin (its well tie was then 0.045 um from the well's edge), so
all 16 cells sat 0.135 um right of the ports painted in the word. The cell's well now reaches 0.2 um past its left
edge into its neighbour's, which leaves the cell clean on its own, and every cell and word is placed by its origin
(`getcell NAME child 0 0 parent X Y`).

## Compact cell: gate ends beside a wider diffusion
The latch's diffusion is 0.42 um under the access devices and 0.55 um under the pull-downs. With the step halfway
between the two gates, the access gate's poly end cap came 0.055 um from the wider part (poly.4, 0.075 um) while
the wider part stopped 0.205 um past the pull-down gate (poly.7, 0.25 um). No step position meets both at the first
pitch of 2.46 um, so the access devices and bit-line contacts moved 0.045 um outward and the column pitch became
2.52 um. The cross-coupling poly contacts also came 0.19 um from the pull-ups' diffusion, which meets licon.14 but
not the 0.235 um of licon.9 with psdm.5a, so the pull-ups moved up 0.045 um and the row pitch became 4.41 um.

## Evaluate phase high from the start of the model's gate deck
The first run of benches/model_gates.sp at ss_cold gave t_clk_ev = 7.44 ns, and the model's search time came out
360% over the transistors'. EV sat high from the operating point: the evaluate latch of clock_phase powered up set,
and with RDYL high from 0 ns nothing cleared it until the strobe reset it, so the first rise of EV came after the
strobe pulse. In the macro READY is low at power-up, which clears the latch. The deck now holds RDYL low until 1 ns,
as CLAMP is held high, and gave 0.317 ns at ss_cold.

## Sense of the model linear at the trip
The model first took the sense as a conductance, the slope of the current into a MISS held at half VDDP against the
ML at the trip. At tt this gave 0.25 mS and a sense segment within 2 ps of the transistors, but at ss_cold the
sense devices sit near their threshold at the trip, the slope was 0.017 mS, and the model's sense took 0.48 ns
against 0.156 ns. The sense is now a power law of the ML's drop below the trip, through the currents at half and
three quarters of the trip (exponent 1.10 at tt and 2.19 at ss_cold), which gave 0.141 ns at ss_cold.

## Block deck figures lost between analyses
The first run of benches/model_lines.sp stopped on "&miss_level: no such variable" and printed no search-line
capacitance. A vector made by let after an analysis belongs to that analysis's plot and is gone once the next
analysis opens its own, and a source current left out of .save is not kept for an AC analysis either. The deck now
makes its levels before the first analysis and saves the current of every source that an AC run reads.

## Clamp row bound to one supply
The first sleep_clamps_on row asked for CLAMP at least 1.78 V, 90 % of the 1.98 V of its corner. The crossings of
the ranges run the sleep bench at 1.62 V as well, where a clamp enable at its full rail read 1.62 V and missed the
row at every low-supply crossing, while the sleep current itself was met. The bench now prints the lowest CLAMP as
a share of the measured VDD (clamp_min_pct), and the row asks for at least 90 %.

## Replica strobe fault that no longer applied
The first clean-clone CI run of the compact cell (revision 9df5be2) met all 47 rows of the macro but failed its
faults check: tests/faults/replica_strobe_without_margin.patch did not apply, because the replica's search-line
load in spice/match_timing.sp had changed from the estimated 32 fF to 43 fF with its comment, inside the patch's
context. The patch is now made against the new file. On a patched copy at ss_cold the model bench read 2 wrong
flags, as before.

## Margin rows at every corner that ran at one
ml_margin_match_all and ml_margin_miss_all were written with 30 samples and no corner list, to hold the margins at
every corner. signoff runs a row with samples at the typical corner unless its corners are listed, so the CI run of
daf7750 judged both at tt alone (30 samples each). The rows now list the five corners with 10 samples each, which
keeps the bench's sample count where it was, and `signoff sim` at sf_cold and fs_hot gave at least 643.0 mV and
774.3 mV.

## Cost of the whole-macro benches
The clean-clone CI run of 3dabbac printed 205.1 simulation core-minutes against 200: search 83.3, wake 31.7,
wake_early 29.0, retention 20.1, mlmargin 17.2, wake_latched 10.7, and about 13 for the model with its fault,
energy, sleep, logic and flow. Each whole-macro bench was then run at ss_cold (sleep at ff_hot, its one corner)
with `signoff sim signoff/easematch.toml BENCH --corner ss_cold --out build/cost/NAME`, before and after each
change, at most three at a time beside other simulations on the 8-core machine. The core time of each run is
that of tools/core_minutes.py on its folder. Runs side by side slow each other down, so a pair that differs only
in the change was run at the same time where the difference was small.

The operating point of the powered-down macro took about two minutes of every wake run. The comment beside it said
that the start near the settled VSSA let Newton converge without gmin stepping, but every log showed dynamic gmin
stepping: ngspice first spent its 100 Newton iterations, then stepped gmin down by factors of up to 10, 275
iterations and 109 s of analysis in all for a copy of the wake_early deck ended at 2 ps. The same copy with
noopiter and gminfactor=100 took 141 iterations and 40 s, and gave the same state (VSSA and the
nodes that sit at it 29 uV higher, every other printed node equal). noopiter alone gave the identical state in 137 iterations, gminfactor 1000 took 258,
and 1000 Newton iterations in place of gmin stepping took 360. The sleep bench's operating point converges by
Newton alone, but the same two options reached its state sooner too.

| Bench | Change | Before (core-minutes) | After | Figures before and after |
|---|---|---|---|---|
| wake_early | operating point by dynamic gmin stepping at once, factor 100 | 3.8 | 2.7 | every figure within 0.01 % (VSSA at WAKE 0.331419 and 0.331448 V), 256 and 256 bits |
| wake | the same | 6.9 | 5.8 | t_wake 69.354 ns and t_sleep 51.122 ns in both, clamp step 41.26 and 41.19 uA, 256 and 256 bits |
| wake_latched | CLK at 100 MHz once the input latches have opened, 104 ns in place of 224 (1197 time points in place of 1804) | 5.5 | 4.8 | bits, write phase (0.4507 %), WE latch peak, early strobes and flags equal; the weak step and wake-up time follow the clock (60.3 and 81.9 ns) |
| wake_latched | and its operating point as for wake_early | 4.8 | 3.8 | every figure within 0.01 % |
| search | trtol 4 in place of 2 (5475 time points in place of 7210) | 17.8 | 14.9 | t_search 2.4600 and 2.4773 ns (0.7 %), 256 and 256 flags, 0 and 0 cells wrong, no glitch |
| sleep, ff_hot | operating point as for wake_early | 2.2 | 1.7 | i_sleep 0.37075 and 0.37075 uA, VSSA 0.31682 and 0.31675 V |

The two search runs ran side by side, and so did the two wake runs; alone at the same corner the search took 16.5
minutes and the wake 6.7. The wake_early and sleep pairs ran at different times beside two or three other runs.
Scaled by these ratios, the CI run of 3dabbac would have printed about 70 for search, 27 for wake, 21 for
wake_early and 7 for wake_latched, 175 in all before the array's configuration.
With both changes, wake_early ran at tt, ff_hot, sf_cold and fs_hot (11.9 core-minutes, two at a time) and
wake_latched at ff_hot (3.4), and every row of both benches met at each corner: the strong-step peak 0.134 to
0.836 mA and the lowest VDD 99.58 to 99.88 % of the supply, as in the CI run of daf7750. The search bench at trtol
4 also ran at ff_hot and tt: 256 flags, no cell changed, and search times of 1.2415 and 1.5783 ns against 1.229
and 1.565 ns at trtol 2 in the CI run of daf7750, 1.0 % and 0.85 % later. The looser tolerance therefore moves the
search time up by 0.7 to 1.0 %, toward the limit, while a tenth of the step moves it by 0.15 %. The latched wake bench keeps its 40 ns CLK high phase through the VDDP ramp, where the race between the input
latches and the ramp happens; once CLK first falls the latches hold real inputs, and the edges after it only
count the sequencer's steps.

## Dummy cell track vias too close in mirrored rows
The first dummy column gave 56 met2.2 errors: the metal2 pads of the vias that tie its bit-line tracks to VSS sat
0.12 um apart where mirrored neighbours met. The pads now reach the cell's VSS edge, so neighbours merge them.

## Tie row's dummy device without its local interconnect
The tie row's own dummy device was first drawn without the local interconnect that the dummy cell's device has,
which gave li.5 and li.6 errors. Both now come from one drawing routine in layout/tcam_array.tcl.

## One bit-line driver against 16 cells
The first replica-lag bench wrote all 16 words at once. At ff_hot the cells pulled the high bit line down to
0.13 V, and no word stored digit 7. The post script's check of the cells on the rising lines caught it, and the
bench now writes four words at a time in four 0.6 ns slots.

## Tie row's upper VSS rail floating alone
The tie row's upper VSS rail was joined to the lower one only through the array's straps, so the cell on its own
had two VSS nets. It is now joined to the lower rail inside the cell, at the sense end.

## Replica-lag bench over its budget
The first replica-lag bench took 53 s a run, 6.2 core-minutes for its three corners and its fault. Starting the
write earlier, searching at 3 ns, stopping at 4.1 ns and a 25 ps maximum step brought it to 3.4 core-minutes,
with figures moved by under 1 ps and 0.4 %.

## Replica that fired ahead of a real miss
The replica of Release 0.4 sat on grounded search lines, with an estimated 43 fF on its one rising line and
strobe_delay alone on its MISS. Measured on the one-word bench (mlmargin, 10 samples at each corner) on the
circuits of ba147c3, its strobe led the one-digit-miss MISS by 172.2 to 315.7 ps. The replica that tracks a real
miss, on the array's lines of digits 1 to 7 with the dummy column and a flag's input on its MISS, gave 201.8 to
366.3 ps before strobe_delay was changed, so the old replica fired 25 to 50 ps earlier than one that tracks. Its
seven rising lines lift its match line as they lift a real miss word's, and the flag input slows its MISS.

## Strobe margin longer than the lead needs
With the tracking replica, the strobe at ss_cold led the latest one-digit-miss MISS by 366 ps against a bound of
110.5 ps (the flag register's setup at ss_cold plus 50 ps), so a quarter of a nanosecond of the search time was
spent on margin that the tracking replica no longer needs. Shortening MN1 of strobe_delay saved only 12 ps, and
shortening both of its long devices left ff_hot at 155 ps without mismatch. MP2 is now minimum length, and the
search time at ss_cold fell from 2.460 to 2.392 ns.

## Fault patches that stopped applying again
Both circuit fault patches failed to apply once match_timing had been rewritten around the tracking replica and
the search-line driver's size note had changed inside the context of its patch. Both were made again against the
new files and checked with `git apply --check` before the faults were rerun on patched copies. The replica fault
was made a third time once the wire estimates of the dummy column and the tie row had left match_timing.

## DC sweeps slowed by the HSPICE compatibility mode
A clean-clone `.ci/run` of c289d6a on 2026-12-27, on a machine where the search bench alone at tt took 22 min 41 s
(13 min 33 s in the run of 21eb245), failed model_search_time and model_path_flags at two corners. The model bench's
command had not finished within its 10 minutes, and the replica fault then had no passing row to fail. The start-up
file that signoff writes for sky130 sets `ngbehavior=hsa`. With that line, every point of the first DC sweep of the
model bench's block deck went through dynamic gmin stepping (181 of 181, 69 s against 8.5 s without it), and the
whole deck took more than 9 minutes against 23 s. Without the two flag registers that MISS drives and nothing
clocks, the same sweep needed no gmin stepping and took 14 s. These were hand runs of the deck that signoff wrote at
tt on that revision, outside the repository.

The unclocked registers were not the whole cause. With their clock held high through the sweeps, no point needed
gmin stepping, yet the line deck still took 3 min 8 s and the model bench 6 min 13 s at tt (`signoff sim`). Under
that mode ngspice solves every point of a DC sweep as a new operating point instead of starting from the last one:
a sweep of one inverter took 7.4 Newton iterations a point against 2.8 without the mode, and of one flag register
44 against 7. The retention butterfly, the only other DC sweep of the benches, took 13.5 s against 3.0 s.

Fix: every DC sweep of the model bench's line and gate decks and of the retention butterfly is now a slow ramp of
its source in a transient, which starts each step from the last: 100 us for the whole swing, with a step of at most
a 180th of it (a 5 mV step for the butterfly). The flags keep their clock low, as in a search. At tt the model bench
took 1 min 45 s (`signoff sim`); its line, header and driver figures were within 0.1 % of the DC sweeps' with the
flags' clock high, and the search-time error stayed 5.00 %. A hand run of one butterfly deck of a tt retention
run, with ramps in place of its sweeps, took 3.0 s instead of 13.5 s and gave 587.5 mV of hold margin against
587.1 mV from its DC sweeps. Over the 19 samples that a tt retention run with DC sweeps had finished, a
`signoff sim` of the retention bench with ramps moved the hold margins by at most 0.57 mV.

That 100 us ramp was too fast for the butterfly at ss_cold. The clean-clone CI run of 63b76af passed, but gave a
mean hold margin of 541.4 mV and a sigma of 15.6 mV at ss_cold, against 531.6 and 17.3 mV in the CI run of 46bba63.
Hand runs of that CI run's 80 butterfly decks with their DC sweeps put back gave 531.6 and 17.3 mV again: at
-40 C the powered-down cell passes only nanoamperes near its trip, so its free node lagged the ramp (0.53 V at DC
against 1.38 V on the ramp, at 0.9 V on the forced node of one sample) and a margin grew by up to 22 mV. At
ff_hot the two agreed within 0.1 mV in the mean. The butterfly now ramps over 1 s, at the same cost (1.3 to 3.1 s
a deck): in hand runs of the same 80 decks, every margin came within 0.65 mV of its DC sweeps', and the ss_cold
mean and sigma were 531.7 and 17.4 mV. The model bench's ramps stay at 100 us: its error at each of the five
corners in that CI run was that of the CI run of 46bba63 to the third decimal.

## Simulation cost over its bounds on a slower machine
The clean-clone CI runs of 63b76af and 6340c59 on 2026-12-27 passed, in 100 min 55 s and 95 min 11 s on 8 cores
with four runs at a time, but printed 372.9 and 349.0 simulation core-minutes and two-core projections of 189.3 and
177.3 minutes, against bounds of 200 and 100 (178.1 and 90.2 in the CI run of 46bba63). Cause: the machine, not the
benches. Apart from the model bench's and the butterfly's sweeps no bench changed, yet in the run of 6340c59 each
took 1.7 to 3.0 times its core-minutes of 46bba63 (search 108.8 against 62.9, retention 68.0 against 29.8, wake 50.9
against 23.6, wake_early 34.2 against 11.6), and so did the flow bench, which runs no ngspice (2.3 against 0.9). The
model bench with its fault fell from 16.7 to 11.9. Not fixed: on such a machine the benches would have to cost half
as much for the bounds to hold.
