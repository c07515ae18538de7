# Comparator: minimum-length LVT input pair too slow at 0.6 V common mode

**Seen.** Shortening the input pair from L = 0.3 um to 0.15 um to speed it up made the 1 mV decision at
0.6 V common mode, ss_cold, take 16.6 ns instead of 6.4 ns (budget 10 ns).

**Cause.** The kit's nfet_01v8_lvt has a higher threshold at minimum length (reverse short-channel
effect). At 0.6 V of gate drive and -40 C, the pair then carries far less current while it integrates.

**Fix.** L = 0.3 um and W = 6 um, and the reset of p/q left to m3/m4 (smaller capacitance and swing
to discharge): 4.0 ns at ss_cold, 0.6 V; 1.3 ns or less in every other case.
