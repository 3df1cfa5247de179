# phetank

phetank is a self-calibrating LC oscillator macro on SKY130 for inductive proximity and eddy-current
sensor chips. It drives an off-chip coil near 1.0 MHz. At every enable a calibration FSM searches a
six-bit array of complementary cross-coupled gm segments for the smallest code that holds a 200 mV
differential peak swing, then adds one LSB and locks. The supply current therefore follows the coil's
loss instead of being sized for the worst coil.

```
            COILP ────────┬──────────────┬──────────────┬─────────── off-chip coil, 3 pF per pad
            COILN ────────┤              │              │
                    ┌─────┴─────┐  ┌─────┴─────┐  ┌─────┴──────┐
  CODE[5:0] ───────►│ gm_array  │  │ peak_     │  │ clock_     ├──► CLKOUT
                    │ 6 binary  │  │ detector  │  │ squarer    │
                    │ segments  │  └─────┬─────┘  └────────────┘
                    └─────▲─────┘        │ DET, REF
                          │ NBIAS_ARRAY  ┌──┴─────────┐
  IREF ──► bias_tree ─────┴─────────────►│ comparator ├──► COMP ──► cal_fsm ──► CODE[5:0], LOCKED, SATURATED
  EN ────► (all blocks)                  └────────────┘                ▲
  CLK (1 MHz) ─────────────────────────────────────────────────────────┘
```

## Results

These rows come from the `signoff run signoff/phetank.toml` that `.ci/run` made on a clean clone of
commit 50c98ac, on the schematic (no layout is extracted yet), over the tt, ss and ff corners, coil Q of
4 and 12 and two mismatch samples a corner. The run ends SIGNOFF OPEN: every row that failed is listed in
`signoff/pending` with its reason.

| Row | Result (schematic) | Status |
| --- | --- | --- |
| works_typical | 1 at tt, Q of 4 and 12 | met |
| works_every_corner | 1 at every corner and coil | met |
| lock_time | 236.4 us | met |
| amplitude | 175.6 to 209.7 mV, worst at ff, Q of 4, sample 2 | met |
| frequency | -0.04 to -0.18 % | met |
| duty_cycle | 50.0 to 53.5 %, worst at ss, Q of 12, sample 1 | met |
| supply_current | 36.8 uA at tt, Q of 12 | met |
| clock_startup | 3.2 to 9.6 us, worst at ss, Q of 4 | met |
| squarer_stability | 68.3 deg at ff, 75.9 at tt, 91.9 at ss | met |
| lock_code | -2 LSB at ss, Q of 12 | pending |
| startup | 68.0 us at ss, Q of 4, 30.8 at ss, Q of 12, 33.2 at tt, Q of 4 | pending |
| model_code, FSM bench and flow rows | not built yet | pending |
| current_lossy_coil (stretch) | 98.3 uA at ss, 85 C, Q of 4 | met |
| phase_noise, array_area (stretch) | not built yet | not measured |

## Set up and run

You need the tools of this machine's image on your PATH (xschem, ngspice 45, Icarus Verilog,
Yosys, OpenROAD), the sky130A PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the
sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Build the netlists and the FSM, then run the whole circuit once at the typical corner:

```
make whole CORNER=tt Q=12
```

Build everything, run the tests and sign off every configuration (this is what CI runs):

```
make check
```

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| COILP, COILN | analog | Coil terminals |
| IREF | input | 2 uA reference current sunk by the macro |
| EN | input | High enables. Low resets the FSM and cuts every bias. Hold EN low while the supply comes up, because EN low is the FSM's only reset |
| CLK | input | 1 MHz calibration clock |
| CLKOUT | output | Squared oscillator clock |
| CODE[5:0] | output | Negative-gm code in use |
| LOCKED | output | The search is done and the swing has settled at CODE |
| SATURATED | output | Not even full code kept the comparator tripped |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | Leaf schematics: gm_array, bias_tree, peak_detector, comparator, clock_squarer |
| `spice/` | `phetank_core`, which joins the leaves, and the FSM's d_cosim fragment |
| `layout/` | Magic script that draws gm_array |
| `rtl/` | Calibration FSM in SystemVerilog |
| `tb/` | Benches, their measurement code and `design.toml`, the configuration of the design runs outside CI |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | Design notes, the design review and the design failures met on the way |
