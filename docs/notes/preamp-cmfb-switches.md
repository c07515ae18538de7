# Preamp: output common mode 56 mV high at ss_cold

**Symptom.** The transient's output CM sat 56 mV above vcm at ss_cold (1.62 V, -40 C) while the
operating point (CMFB replaced by its DC equivalent) was right.

**Cause.** The SC CMFB switches were regular-V_T NMOS (bottom plates) and regular transmission gates
(top plates). All switched nodes sit at 0.7 to 1 V; at 1.62 V and -40 C an NMOS there has V_T plus
body effect near 0.8 V and a regular PMOS about 1.1 V, so neither conducted: C_S was never fully
charged to vcm - vbref in phi_a.

**Fix.** All CMFB switches are LVT transmission gates (nfet 1/0.15, pfet 2/0.35). Output CM now
within 4 mV of vcm at every corner.

**Superseded.** The SC CMFB went (docs/notes/preamp-cmfb-op.md) and came back (docs/notes/preamp-sc-cmfb.md) with the same LVT transmission gates.
