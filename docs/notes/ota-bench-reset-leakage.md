# OTA bench: kit reset switches pulled the inputs through the 10 Gohm paths

**Seen.** With the kit transmission gates (npx_sw, open) added across C_I1 for the start-up check, the
ss_hot DC gain read 65 dB instead of 79 dB, and the gain at 0.6 V swing 60 dB.

**Cause.** At 125 C the switches' drain junctions leak tens of pA into the summing nodes; through the
10 Gohm DC paths that lifted the inputs' common mode to 1.15 V and put the stage-1 cascodes in triode
(V_DS 0.09 V). In the integrator the summing nodes are refreshed by charge every cycle, so this is the
bench's artefact, not the OTA's.

**Fix.** The bench's reset switches are behavioural conductances (1 mS when closed, none when open).
