# rovmep

rovmep is a buck-converter controller IP for IHP SG13G2. It holds the always-on core of a
wearable patch at its minimum energy point, between 440 and 580 mV, drawn from a 1.5 to
2.5 V storage rail. Each high-side pulse has a fixed on-time, so it carries nearly the same
energy through the coil. The number of replica-ring cycles counted over a window of pulses
is therefore inversely proportional to the core's energy per cycle. The pulse energy still
rises by 1 to 2 % a code as VOUT falls, so the counter drops a share of the ring edges that
scales each count to the pulse energy of the top code. A hill-climb over the eight output
codes then finds the code where the scaled count is highest. A tester mode forces a code
and shifts the plain count out.

## Block diagram

```
            VREF06 ─► dac ── VREF ──► comparator ◄── CLK_BUCK
   CODE[2:0] ──────────┘                │ FIRE            │ DEC
                                        ▼                 ▼
                                    oneshot_hs          rovmep_ctrl (SystemVerilog, VDD)
                                        │ HSP           ▲  │ CODE, RING_EN, SHIFT_EN
   VIN ───────────────────────────► power_stage ─ HSON ─► oneshot_ls ◄─ LS_CODE[2:0]
                                        ▲ LSP ◄──────────────┘
                                        │ LX ── 4.7 uH ── VOUT ───┼──► ring ─► RING_OUT
                                        │  damping switch ───┘     │      │
                                                          CLK_DIG ◄┴─ level_shifter
   TEST, TCODE[2:0], WIN4, SHIFT, RST_N ─► rovmep_ctrl ─► SDO, LOCK
```

| Block | File | Supply | Function |
|---|---|---|---|
| comparator | `circuits/comparator.sp`, drawn | VDD | PMOS-input strong-arm latch; FIRE starts a pulse, DEC is the held decision for the logic |
| dac | `circuits/dac.sp` | VREF06, VDD | 18 Mohm rhigh string, taps 22 to 29 with 4 pF each, switch tree with 2 pF output decoupling |
| oneshot_hs | `circuits/oneshot_hs.sp`, drawn | VDD | current-starved one-shot for the 20 ns high-side on-time (rppd, cap_cmim) |
| oneshot_ls | `circuits/oneshot_ls.sp` | VDD | low-side on-time T_HS (1.5 + 0.5 n) for LS_CODE n, armed by the sensed HS conduction (HSON) |
| power_stage | `circuits/power_stage.sp` | VIN, VDD | sg13_hv switches, level-up shifter and HS driver on VIN, HSON from the sensed HS gate with a minimum on-time, LS turn-on after LX has fallen, damping switch LX to VOUT |
| ring | `circuits/ring.sp` | VOUT | replica ring with a NAND enable |
| level_shifter | `circuits/level_shifter.sp`, drawn | VOUT, VDD | subthreshold shifter from the ring to CLK_DIG |
| rovmep_analog | `circuits/rovmep_analog.sp` | | the blocks wired together, with wire estimates |
| rovmep_ctrl | `rtl/` | VDD, VDD_CORE | always-on part on VDD: repeat timer, reset release, TEST synchroniser, core sequencer, held code and lock, clock gates; switched core (`rtl/rovmep_core.sv`) on VDD_CORE: search, pulse counter, 18-bit cycle counter with the pulse-energy scale, handshake, test mode |
| power switch | `circuits/rovmep_power_switch.sp` | VDD | sg13_lv_pmos header from VDD to VDD_CORE, off while the search is locked |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.5 to 2.5 V | storage rail, power stage |
| VDD | supply | 1.08 to 1.32 V | control and logic rail |
| VSS | ground | 0 V | |
| VREF06 | input | 0.6 V | reference from the platform, feeds the DAC string only |
| LX | output | up to VIN + 0.7 V; falls below -0.7 V while the low-side body diode conducts, cold and at high VIN | switch node to the external coil |
| VOUT | input | 0 to 0.6 V | sense input, supply of the ring and of the shifter's input side |
| RING_OUT | output | VOUT | gated measurement clock of the replica ring; it runs only while RING_EN is high |
| CLK_BUCK | input | VDD | 1 MHz comparator and logic clock; held low, no pulse can fire |
| RST_N | input | VDD | asynchronous reset of both clock domains, released synchronously |
| LS_CODE[2:0] | input | VDD | low-side on-time; also picks the search's pulse-energy scale, so normal mode needs the tracking code for VIN: 0 at 1.5 V, 1 at 1.8 V, 2 at 2.1 V, 3 at 2.4 V and above (the longest code whose T_LS stays within T_HS (VIN - 0.58)/0.58, which steps at 1.74, 2.03 and 2.32 V); static |
| TEST | input | VDD | freezes the search and forces TCODE |
| TCODE[2:0] | input | VDD | code forced in test mode, taken once stable for two cycles |
| WIN4 | input | VDD | window of 4 pulses instead of 32, latched when a window opens |
| SHIFT | input | VDD | shifts the captured count out on SDO, MSB first |
| SDO | output | VDD | serial count |
| LOCK | output | VDD | normal mode: search settled; test mode: a count is captured for the present code and WIN4 and not yet shifted |
| CODE[2:0] | output | VDD | code in use; code n sets 440 + 20 n mV |

## Operation

The comparator fires at most once a CLK_BUCK cycle and each pulse carries a fixed energy,
so the largest load is 1 MHz times the pulse energy: at VIN 1.5 V and 580 mV the
pulse-energy table (`rtl/rovmep_energy_table.sv`, typical) gives 61.2 pJ into VOUT, which
is 61 uW or about 105 uA, and a core that draws more falls out of regulation at low VIN.

RING_OUT runs only around a measurement window, from the last of the four settling pulses
before the window until its count is captured, so the core must have its own continuous
clock on VOUT. The ring is a replica of that clock's oscillator, and it is not meant to
clock the core. The bench load carries such a clock of its own.

Once locked, the search waits 2^16 pulses (a module parameter) and searches again from code
7. The repeat interval is counted in pulses so that the locked logic is clocked only after
a pulse: about 0.65 s at 10 uW, longer at lighter loads.

While the search is locked, the logic's core is switched off. The sequencer first isolates
the core's outputs and holds it in reset, then turns the header off, on two successive
pulse cycles. CODE is then driven from a held copy, and LOCK from a held flag. When the
repeat timer expires or TEST rises, the switch turns on, and isolation and reset are
released one clock cycle later. A TEST entry from the locked state therefore shows TCODE
on CODE about ten CLK_BUCK cycles after TEST rises. The core loses its state while it is
off, which costs nothing, because a new search starts from code 7 and a test mode from
TCODE.

## Drawn core

The comparator, the high-side one-shot and the level shifter are drawn. Each comes from
one short KLayout script in `layout/` that places the kit's PCells one at a time and
wires them, and each has its own analog configuration in `signoff/` with DRC, LVS,
extraction and one row on the cell alone. The comparator's input pair is common-centroid
(ABBA with a dummy at each end), and its two drains carry equal wiring (5.66 and
5.65 fF). Every bench of `signoff/rovmep.toml` that holds one of these cells simulates it
from its extracted netlist (capacitance only). The other blocks are simulated from their
schematics with estimated wire loads.

| Cell | Area | Own row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| comparator | 1,421 um2 (68.5 x 20.8 um) | clock edge to DEC at 3 mV overdrive, 0.58 V | 100 ns | 25.2 ns | 57.6 ns | 18.0 ns |
| oneshot_hs | 1,335 um2 (44.6 x 29.9 um) | HSP width | 16 to 24 ns | 21.08 ns | 22.94 ns | 19.95 ns |
| level_shifter | 480 um2 (46.0 x 10.4 um) | delay from a 0.44 V ring, slower edge | 200 ns | 16.9 ns | 42.7 ns | 10.5 ns |

Each has zero DRC errors and an LVS match. The pictures are made by `make pictures`.

![comparator](doc/layout/comparator.png)
![oneshot_hs](doc/layout/oneshot_hs.png)
![level_shifter](doc/layout/level_shifter.png)

## Results

These figures come from the run folders of a CI rehearsal (`bash .ci/run` on a clean
clone of commit c3b62a7, 2026-12-22, 8 cores, empty HOME), except where a row names
another run. It exited 0 with SIGNOFF OPEN, and every row that failed is in
`signoff/pending`. The tree now differs from that commit only in text.

A bench that holds the comparator, the high-side one-shot or the level shifter simulates
it from its extracted layout, and every other block from its schematic. Rows marked open
are listed in `signoff/pending` with their reasons.

| Row | Limit | Result | Status |
|---|---|---|---|
| vout_codes_corners | within 12 mV of the code, 20 uA | +0.98 / +0.62 / +0.31 mV typical; +0.72 / +0.35 / +0.10 mV slow; +3.30 / +2.71 / +1.96 mV fast (codes 0, 4, 7) | met |
| vout_codes_typical | within 12 mV, all eight codes | +0.31 to +1.06 mV | met |
| efficiency | 70 % or more at 10 uW, logic counted | 80.94 % typical, 80.80 % slow, 71.99 % fast, at LS_CODE 2 at each corner, not at the tracking code for 1.8 V (1) | met |
| efficiency_typical_stretch | 80 % at typical | 80.94 % | met |
| epulse_step | 3 % or less at VIN 1.5 V | 1.96 % typical, 1.45 % slow, 2.35 % fast, at the tracking code (LS_CODE 0); with a longer low-side code the row fails | met |
| comparator_offset | sigma 4 mV or less | 1.98 to 2.04 mV typical, 1.84 to 1.88 mV slow, 2.27 to 2.51 mV fast, 30 samples at 0.44, 0.51 and 0.58 V, reference from the dac cell, eight bisection steps (0.25 mV) | met |
| shifter_yield | 39 of 40 | 40 of 40 at slow | met |
| ring_period_slow | above 1 us | 3.63 us | met |
| quiescent | 350 nW or less | 255.6 nW | met |
| load_mep | 480 to 540 mV | 500 mV | met |
| system_startup, system_vout, system_count | 250 us, 12 mV, 2 counts | 91.6 / 135.6 / 44.6 us; +0.51 / -0.02 / +2.72 mV; 0 / 0 / +1 counts (96, 18 and 533 read against the ring edges), typical / slow / fast, in 22.2 / 23.9 / 32.2 CPU-minutes | met |
| search_typical | 460 to 560 mV | CI runs only the first 20 us. One whole run of `make search` at e984a7d locked at 500 mV, the load's minimum, at 259.0 us after six windows, in 195 CPU-minutes (`doc/search_typical.md`) | open, out of reach in CI |
| model, logic and flow rows | | not built yet | open |
| logic_idle_power (own) | 100 nW or less, locked and idle | 102.4 nW (76.2 nW dynamic, 26.2 nW leakage) at typical with a pulse on one decision in ten | open, out of reach (`doc/failures/logic-idle-power.md`) |
| comparator_offset_mean (own) | within 2 mV at every corner | +0.41 to +0.49 mV typical, +0.66 to +0.88 mV slow, +0.06 to +0.41 mV fast | met |
| replay_ls_stops (own) | no stop in 125 pulses at each code | every code runs its 125 pulses | met |
| replay_cmp_stops, _unresolved, _decisions (own) | no stop, every decision resolved, 125 decisions at each code | no stop and no unresolved decision in 1000 decisions | met |
| dac_tree (own) | 100 kohm or less | 28.1 / 75.6 / 18.4 kohm (typical, slow, fast) | met |
| stage_on_time (own) | 16 to 24 ns | 20.6 / 21.7 / 19.9 ns | met |
| stage_dead_time (own) | 1 ns or less | 0.21 / 0.46 / 0.15 ns | met |
| stage_restart_current (own) | within 50 uA | under 5 nA | met |
| stage_runt_low_side (own) | no LSP after a 2 ns HSP runt | 0 ns at every corner | met |
| stage_ls_turn_on (own) | LX -1 to 0.3 V at LS turn-on | -0.47 / -0.49 / -0.47 V | met |
| stage_efficiency (own) | 80 % or more, one pulse | 83.8 / 81.8 / 83.0 % | met |
| powerup_vout (own) | 100 mV or less | 5.8 / 5.3 / 5.7 mV | met |
| switch_wake (own) | 500 ns or less into 6.2 pF | 2.5 / 3.3 / 2.0 ns | met |
| switch_resistance (own) | 150 ohm or less at 1 mA | 85.7 / 109.2 / 70.9 ohm | met |

The efficiency row counts rovmep_ctrl on VDD at the corner of each run. Its post script
adds the logic's leakage from ngspice operating points of the Yosys netlist on the kit's
cell transistors with the run's models, its dynamic power from OpenSTA on the kit Liberty
at the corner's supply, and the search's energy spread over the repeat interval of 2^16
pulses at the run's pulse rate. The kit has no Liberty at the corners' temperatures, so
its leakage tables are not used. The logic takes 145 nW at typical, 87 nW at slow and
1.08 uW at fast, where the always-on part leaks 922 nW at ff and 70 C. The analog top
alone reaches 81.89 %, 81.37 % and 78.08 % in the same runs
(`doc/failures/efficiency-logic-power.md`).

The dac bench also prints the VREF error at the earliest instant that the settling rule
lets a window open after a code step: -2.19 mV after a step from code 3 to 7 and
+2.66 mV after a step from 7 to 3 at typical (-2.74 / +3.79 mV slow, -1.98 / +1.59 mV
fast). These are upper bounds, because VOUT's own climb or fall delays the window.

Both planted faults were caught in that rehearsal. With the low-side enable no longer
waiting for LX (`tests/faults/ls_enable_without_lx.patch`), stage_ls_turn_on reads
0.73 V at fast. With a wrong gate net in the level shifter's layout script
(`tests/faults/shifter_pull_gate.patch`), LVS fails.

The crossed corners, run outside CI, are in `doc/crossed_corners.md`. The high-side
on-time leaves the stage rows' band when the passives and the transistors sit at
opposite corners, and that case stands in `signoff/pending`.

The closed-loop decks run with the configuration's options (gear, reltol 3e-4, chgtol
1e-16); the system and search decks keep trtol at 7. CLK_BUCK and the replay trigger are
repeating PWL sources, and no board capacitor sits on a pin node
(`doc/failures/switch-edge-timestep.md`). The rehearsal took 43.5 minutes on 8 cores, with
294.0 CPU-minutes in all (`doc/cpu_time.rst`), over the 30-minute aim. The locked limits
now list the rows longest run first, so the three system runs (22.2, 23.9 and 32.2
minutes) start first. CPU figures differ between machines by a factor of two or more, so
compare them as ratios within one rehearsal. In the CI rehearsal of dda8224, gear with
reltol 1e-3 and chgtol 3e-17 cut the system, replay and efficiency runs by about a third,
but stopped four low-side replays and the slow efficiency and system runs in the low-side
one-shot's detector, so the options stay (`doc/failures/charge-tolerance.md`).

## Commands

Every command works on a fresh machine of the chip kind and installs what it needs
(`scripts/install-deps`: Debian's python3-venv, then numpy, pytest and matplotlib in
`build/venv`).

| Command | What it does |
|---|---|
| `make sim` | runs the closed loop at typical through a code step up and back (the step bench: transistors, 50 uA, codes 4, 5, 4) and plots VOUT, the code and the HS pulses into `build/sim/step.png`, in about 6 minutes on one core |
| `make test` | what CI runs: installs, builds the logic image and the drawn cells, runs the pytest tests, and runs `signoff run` on every configuration in `signoff/` |
| `make layout` | builds the drawn cells into `build/gds/` from their KLayout scripts |
| `make pictures` | renders the drawn cells into `doc/layout/` (needs `$PYTHON_EXE` with the klayout module) |
| `make crossed` | runs the block benches at the crossed corners, outside CI (`doc/crossed_corners.md`) |
| `make search` | runs one whole search on transistors at typical (the search bench to its lock, by hand with no time cap), outside CI; it takes hours (`doc/search_typical.md`) |
| `make energy-table` | runs the epulse bench at typical at VIN 1.5, 1.8, 2.1 and 2.4 V and writes `rtl/rovmep_energy_table.sv`, outside CI |

Every closed-loop run of the regulation, efficiency and system benches runs through at
every corner. A whole search on transistors does not fit in CI: the bench load's two
rings cost about 30 CPU-s per simulated microsecond, and a search needs a few hundred
microseconds. CI runs its first 20 us, and `make search` runs it once
(`doc/search_typical.md`).

The project needs `signoff`, the sign-off command of this machine, with ngspice 45,
Icarus Verilog, KLayout, Magic, Netgen and the IHP kit in `$PDK_ROOT`. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. While parts are open, the run ends in
SIGNOFF OPEN, and `signoff/pending` lists every open item with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | the analog blocks, one SPICE subcircuit a file |
| `layout/` | one KLayout script for each drawn cell, and the picture script |
| `rtl/` | the logic, one SystemVerilog module a file, the generated pulse-energy table and the d_cosim wrapper |
| `flow/` | Yosys synthesis and OpenSTA power scripts of the logic |
| `benches/` | ngspice benches, board parts, pin drivers, the bench load and the tester |
| `rovmep/` | Python measurements that the benches' scripts run |
| `signoff/` | the sign-off configuration, one analog configuration for each drawn cell, the locked limits and the pending list |
| `scripts/` | dependency installer and the crossed-corner runs |
| `tests/` | pytest tests of the measurements, Icarus testbenches of the logic in `tests/logic/`, own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review table, CPU table and notes on design failures |
