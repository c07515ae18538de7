# Integrator 1's transfer settled in 82 ns at ss_cold through its switches

**Seen.** With the ota bench on npx_int1 itself, a C_S transfer of 0.25 V (the phases moved from QA to QB as
the clock generator moves them) settled to 0.05% in 82.2 ns at ss_cold, 67.5 ns at ss_hot and 42.5 ns at tt
(`signoff sim signoff/nowprox.toml ota --corner ss_cold,ss_hot,tt`, 2026-12-21), against the 50 ns budget; the
response was linear (8.5% largest difference from a 10x smaller step, no slewing). The OTA's own loop crosses
over at 106 MHz (ss_cold) and 37 MHz (ss_hot).

**Cause (part).** The charge reaches the summing node through the bottom-plate short (w = 4) and the transfer
switch (w = 4), about 2.9 kohm each near vdd/2 at ss_cold: an R_on x C_S time constant of about 10 ns ahead of
the loop.

**Fix (part).** C_S's and C_CTR's transfer switches to w = 12 and C_REF's to 4.5, as wide as their track switches
(docs/notes/switch-level-lag.md). Rerun (`signoff sim ... ota --corner ss_cold,ss_hot`, 2026-12-21): 73.3 ns at
ss_cold, 67.3 ns at ss_hot, still above 50 ns; the loop now crosses over at 36 MHz with 89 deg (ss_cold) and
30 MHz with 80 deg (ss_hot), and the input noise at ss_cold fell from 8.19 to 7.73 nV/rtHz. The rest of the
tail is not traced yet: a first-order loop at 30 MHz settles to 0.05% in about 40 ns, so a slow doublet (the
Miller zero's resistor, or stage 1's common-mode loop, 38 to 45 deg) is the suspect. Open (signoff/pending).
