# Output stage too weak at the slow corner

## Seen
With M5 at 40 um by 0.13 um and M6 at 14 bias units, the operating point at ss, 1.08 V, 0 C gave g_m5 of 1.8 mS and
g_m1 of 0.2 mS, so g_m5 - g_m1 was 1.6 mS, below the 1.8 mS that REF resettling needs with C1 counted.

## Cause
The constant-gm bias lowers its current by about 28% at ss and 0 C (cold mobility and the 10% higher rppd), so M6 and
therefore M5 carry less current there, while the VX divider's share stays near 60 uA.

## Fix
M5 is 56 um by 0.13 um (W/L of 430, in moderate inversion) and M6 has 17 units, so M5 carries about 158 uA at tt and
127 uA at ss. The cc bench at ss prints gm_net_c1_ms, g_m5 - g_m1 divided by 1 + C1/Cc + C1/CL, at about 1.85 mS. The
cost is about 10 uA at tt over the first budget, and M5's off current at ff, 70 C rises to about 53 nA.

## Runs
The cc bench at ss_1p08V_0C on the schematic during the first cut (`signoff sim signoff/rodwakesar.toml cc --corner
ss_1p08V_0C`).
