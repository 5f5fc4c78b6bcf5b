# Resistor floor probe: BUFx4 and XOR2x2 in R and L

The first central run (commit 84e7373) lost BUFx4 and XOR2x2 at tt and ff in R, and BUFx4 at tt and XOR2x2 at tt and
ff in L: operating points that failed or needed ngspice's transient stepping, and one transient stopped with a time
step too small. With the resistor floor (every resistor below 0.01 ohm raised to 0.01 ohm) and the step and stop
rules of issue 18, both cells were characterised again in both flavours at tt and ff, outside CI:

    itwire characterise --spec spec/floor_probe_R.toml --out build/floor_probe/R --jobs 4 --cache build/cache
    itwire characterise --spec spec/floor_probe_L.toml --out build/floor_probe/L --jobs 4 --cache build/cache

Run on the code of commit 28a9806 with issue 18's changes not yet committed, 4 ngspice workers on an 8-core machine,
cold cache. Every run converged: no cell-corner failed, no operating point or transient was refused, and the
halving test at ff passed. The Liberty files are bulk results and are not committed, and they were not signed off
here; the central run of issue 19 signs them off.

| cell-corner | runs | ngspice s | largest halving move ps |
|---|---|---|---|
| BUFx4_ASAP7_75t_R/tt | 29 | 27.6 | - |
| XOR2x2_ASAP7_75t_R/tt | 113 | 187.1 | - |
| BUFx4_ASAP7_75t_R/ff | 43 | 36.6 | 0.032 |
| XOR2x2_ASAP7_75t_R/ff | 169 | 224.7 | 0.047 |
| BUFx4_ASAP7_75t_L/tt | 29 | 26.1 | - |
| XOR2x2_ASAP7_75t_L/tt | 113 | 158.6 | - |
| BUFx4_ASAP7_75t_L/ff | 43 | 32.3 | 0.034 |
| XOR2x2_ASAP7_75t_L/ff | 169 | 221.6 | 0.058 |

R took 354 runs (2132 analyses) in 126 s of wall time, and L the same counts in 119 s.
