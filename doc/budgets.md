# Budgets as measured

Sizing moved several figures of the plan. Each revised figure below names the run that made it. All come from
the schematic; none from an extracted layout.

## Gate rail

The kit's sg13_lv_nmos needs far less temperature slope than the plan assumed. `make size` fits the gate drive
that holds Ron·W flat at its typical value, and finds a slope about five times below the plan's 1.7 to
2.0 mV/K (the fit and its residuals are in `doc/sizing.md`). The generator was fitted to +0.30 mV/K at the
nominal code. At the typical corner and 3.3 V the rail reads 0.932, 0.950 and 0.971 V at -45, 27 and 85 C
(`rail_settled_v` of the startup and idle benches in `signoff run signoff/verta.toml`).

The shallow slope leaves the 85 C rail near 0.97 V instead of the plan's 1.05 V, which is the main reason the
1.2 V ceiling holds with margin even for fast MOS with slow HBT, and no ceiling clamp was needed.

| Trim | Value | Run |
|---|---|---|
| step | 14.8 mV a code | `make trim CORNER=ff` |
| nominal code at the typical corner | 8 | `signoff run signoff/verta.toml`, bench atten |
| codes chosen at the slow corner, with mismatch | 12 to 14 | same run |
| codes chosen at the fast corner, with mismatch | 1 to 3 | same run |
| codes chosen at fast MOS with slow HBT | 1 | same run |

No run chose code 0 or 15, so no die in these runs was trimmed at its limit.

## Simulation time

One attenuator run (trim search, 32 states and the unpowered state) takes 4.4 s of ngspice CPU at the typical
corner (`ngspice_cpu_s` printed by `signoff sim signoff/verta.toml atten --corner tt --samples 0`), against the
plan's 20 s. Runs at other corners took 4 to 15 s, and four of the slow, 85 C mismatch samples took up to 150 s,
where Newton missed and ngspice fell back to gmin stepping. The spec check of `signoff run signoff/verta.toml`
took 304 s on 8 cores.
