# rovmep

rovmep is a buck-converter controller IP for IHP SG13G2. It holds the always-on core of a
wearable patch at its minimum energy point, between 440 and 580 mV, drawn from a 1.5 to
2.5 V storage rail. Each high-side pulse has a fixed on-time, so it carries nearly the same
energy through the coil. The number of replica-ring cycles counted over a window of pulses
is therefore inversely proportional to the core's energy per cycle, and a hill-climb over
the eight output codes finds the code where that count is highest. A tester mode forces a
code and shifts the count out.

## Block diagram

```
            VREF06 ─► dac ── VREF ──► comparator ◄── CLK_BUCK
   CODE[2:0] ──────────┘                │ FIRE            │ DEC
                                        ▼                 ▼
             LS_CODE[2:0] ─► oneshot_hs ─► oneshot_ls   rovmep_ctrl (SystemVerilog, VDD)
                                │ HSP         │ LSP       ▲  │ CODE, RING_EN, SHIFT_EN
   VIN ───────────────────► power_stage ◄─────┘           │  ▼
                                │ LX ── 4.7 uH ── VOUT ───┼──► ring ─► RING_OUT
                                │  damping switch ───┘     │      │
                                                  CLK_DIG ◄┴─ level_shifter
   TEST, TCODE[2:0], WIN4, SHIFT, RST_N ─► rovmep_ctrl ─► SDO, LOCK
```

| Block | File | Supply | Function |
|---|---|---|---|
| comparator | `circuits/comparator.sp` | VDD | PMOS-input strong-arm latch; FIRE starts a pulse, DEC is the held decision for the logic |
| dac | `circuits/dac.sp` | VREF06, VDD | 18 Mohm rhigh string, taps 22 to 29 with 4 pF each, switch tree with 2 pF output decoupling |
| oneshot_hs | `circuits/oneshot_hs.sp` | VDD | current-starved one-shot for the 20 ns high-side on-time (rppd, cap_cmim) |
| oneshot_ls | `circuits/oneshot_ls.sp` | VDD | low-side on-time T_HS (1.5 + 0.5 n) for LS_CODE n |
| power_stage | `circuits/power_stage.sp` | VIN, VDD | sg13_hv switches, level-up shifter and HS driver on VIN, break-before-make on the HS gate, damping switch LX to VOUT |
| ring | `circuits/ring.sp` | VOUT | replica ring with a NAND enable |
| level_shifter | `circuits/level_shifter.sp` | VOUT, VDD | subthreshold shifter from the ring to CLK_DIG |
| rovmep_analog | `circuits/rovmep_analog.sp` | | the blocks wired together, with wire estimates |
| rovmep_ctrl | `rtl/` | VDD | search, pulse counter, 18-bit cycle counter, handshake, test mode |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.5 to 2.5 V | storage rail, power stage |
| VDD | supply | 1.08 to 1.32 V | control and logic rail |
| VSS | ground | 0 V | |
| VREF06 | input | 0.6 V | reference from the platform, feeds the DAC string only |
| LX | output | -0.7 V to VIN + 0.7 V | switch node to the external coil |
| VOUT | input | 0 to 0.6 V | sense input, supply of the ring and of the shifter's input side |
| RING_OUT | output | VOUT | gated measurement clock of the replica ring; it runs only while RING_EN is high |
| CLK_BUCK | input | VDD | 1 MHz comparator and logic clock; held low, no pulse can fire |
| RST_N | input | VDD | asynchronous reset of both clock domains, released synchronously |
| LS_CODE[2:0] | input | VDD | low-side on-time |
| TEST | input | VDD | freezes the search and forces TCODE |
| TCODE[2:0] | input | VDD | code forced in test mode, taken once stable for two cycles |
| WIN4 | input | VDD | window of 4 pulses instead of 32, latched when a window opens |
| SHIFT | input | VDD | shifts the captured count out on SDO, MSB first |
| SDO | output | VDD | serial count |
| LOCK | output | VDD | normal mode: search settled; test mode: a count is captured for the present code and WIN4 and not yet shifted |
| CODE[2:0] | output | VDD | code in use; code n sets 440 + 20 n mV |

RING_OUT stops while the search is locked and idle (about 65 ms at a time), so the core
must have its own continuous clock on VOUT. The ring is a replica of that clock's
oscillator, and it is not meant to clock the core.

## Results

These figures come from the run folders of a CI rehearsal (`bash .ci/run` on a clean
clone of commit c98fa4c, 2026-12-20, 8 cores). Every figure is from the schematic
netlists; nothing is drawn or extracted yet. Rows marked open are listed in
`signoff/pending` with their reasons.

| Row | Limit | Result | Status |
|---|---|---|---|
| vout_codes_corners, vout_codes_typical | within 12 mV of the code, 20 uA | -4.9 to -3.1 mV in the 11 of 14 runs that completed; typical codes 5, 6 and 7 stop with "timestep too small" | open |
| efficiency | 70 % or more at 10 uW | typical and fast stop with "timestep too small"; slow holds too few pulses | open |
| epulse_step | 3 % or less at VIN 1.5 V | 1.82 % typical, 1.28 % slow, 2.10 % fast | met |
| comparator_offset | sigma 4 mV or less | 264 of 270 runs give a spread of 1.9 mV over all points, mean +7.1 mV; 6 runs stop | open |
| shifter_yield | 39 of 40 | 40 of 40 at slow | met |
| ring_period_slow | above 1 us | 3.63 us | met |
| quiescent | 350 nW or less | 157 nW (idle 157 nW, refresh 0: VOUT gains 0.08 nA net) | met |
| load_mep | 480 to 540 mV | 500 mV, 11.4 uW | met |
| system_startup, system_vout, system_count | 250 us, 12 mV, 2 counts | typical stops with "timestep too small" at 43.6 us | open |
| search_typical | 460 to 560 mV | had not locked at the 60-minute limit | open |
| model, logic and flow rows | | not built yet | open |
| dac_tree (own) | 100 kohm or less | 28.0 / 75.6 / 18.4 kohm (typical, slow, fast) | met |
| stage_on_time (own) | 16 to 24 ns | 20.1 / 21.0 / 19.3 ns | met |
| stage_dead_time (own) | 1 ns or less | 0 ns at every corner | met |
| stage_restart_current (own) | within 50 uA | under 5 nA | met |
| powerup_vout (own) | 100 mV or less | 2.0 / 3.2 / 1.9 mV | met |

## Commands

Both commands work on a fresh machine of the chip kind and install what they need
(`scripts/install-deps`: Debian's python3-venv, then numpy, pytest and matplotlib in
`build/venv`).

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical (the search bench: transistors with the logic in d_cosim) and plots VOUT, the code and the count of each window into `build/sim/search.png` |
| `make test` | what CI runs: installs, builds the logic image, runs the pytest tests, and runs `signoff run` on every configuration in `signoff/` |

The closed loop does not run through yet. The search bench, like every bench that closes
the loop, stops with "timestep too small" partway through (see
`doc/failures/switch-edge-timestep.md`), so `make sim` plots the run up to where it stopped
and then exits with an error that says so.

The project needs `signoff`, the sign-off command of this machine, with ngspice 45,
Icarus Verilog and the IHP kit in `$PDK_ROOT`. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. While parts are open, the run ends in
SIGNOFF OPEN, and `signoff/pending` lists every open item with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | the analog blocks, one SPICE subcircuit a file |
| `rtl/` | the logic, one SystemVerilog module a file, and the d_cosim wrapper |
| `benches/` | ngspice benches, board parts, pin drivers, the bench load and the tester |
| `rovmep/` | Python measurements that the benches' scripts run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, with their own inputs in `tests/cases/` |
| `doc/` | design review table, CPU table and notes on design failures |
