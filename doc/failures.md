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
