# Integrator 1's transfer settled in 82 ns at ss_cold through its switches

**Seen.** With the ota bench on npx_int1 itself, a C_S transfer of 0.25 V (the phases moved from QA to QB as
the clock generator moves them) settled to 0.05% in 82.2 ns at ss_cold, 67.5 ns at ss_hot and 42.5 ns at tt
(`signoff sim signoff/nowprox.toml ota --corner ss_cold,ss_hot,tt`, 2026-12-21), against the 50 ns budget; the
response was linear (8.5% largest difference from a 10x smaller step, no slewing). The OTA's own loop crosses
over at 106 MHz (ss_cold) and 37 MHz (ss_hot).

**Cause.** The charge reaches the summing node through the bottom-plate short (w = 4) and the transfer switch
(w = 4), about 2.9 kohm each near vdd/2 at ss_cold: an R_on x C_S time constant of about 10 ns ahead of the
loop, which 0.05% needs 7.6 times.

**Fix.** C_S's and C_CTR's transfer switches to w = 12 and C_REF's to 4.5, as wide as their track switches
(docs/notes/switch-level-lag.md). The run that checks it is listed in the README (ota bench, settle_ns).
