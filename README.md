# orpine-force

orpine-force is a force-balance readout for a MEMS capacitive accelerometer on SKY130. A second-order switched-capacitor delta-sigma loop keeps the proof mass centred and returns the acceleration as a bitstream at 250 kHz, whose mean is the acceleration in units of full scale (FS). Every sampling, reference and integrating capacitor is a floating nfet_01v8_lvt gate capacitor in deep n-well with source, drain and body tied, so the integrators pass charge and their transfer rests on the area ratio Ao/Am1. The loop uses no MIM capacitor.

```
          e1, e3                mass
 sensor <-------- electrode <-------> integrator1 --q--> integrator2 --> comparator
 (bench)          drivers           OTA1, Am1, Cref1,    OTA2, Am2,      StrongARM
  |                  ^              Ao, SC CMFB          Cref2, SC CMFB   + NOR latch
  |                  |                   ^                    ^               |
  |             s1 (duty)           phases, dac1          phases, dac2        | decision
  |                  +------ clock drivers (non-overlap) <----- phase generator <-+
  |                          transistor level                (SystemVerilog, d_cosim) --> bit
  bias: mirror network from ibias, serves both OTAs and their CMFB amplifiers
```

The frame timing, the difference equations and the signs of both feedback paths are given in doc/loop.md. The design review of the plan is doc/design_review.rst, and the failures met on the way are in doc/failures.md.

## Set-up

The project needs ngspice 45 with its XSPICE code models, Icarus Verilog 13, Yosys with read_slang, Python 3 with pytest, the sky130A PDK under $PDK_ROOT, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Two commands do the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the phase generator for d_cosim and runs the whole loop at the typical corner (`signoff sim signoff/orpine.toml loop --corner tt`) |
| `make test` | runs the measurement scripts' tests (pytest) and the phase generator's self-checking testbench in Icarus |

`.ci/run` installs what it needs, builds everything (`make all`), runs `make test`, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: ota, cmfb, bias, tgate, gatecap, integrator1, integrator2, comparator, clockdrv, electrode, and the top level orpine |
| rtl/ | phasegen.sv, the phase generator |
| benches/ | ngspice decks, the sensor model (sensor.inc) and its constants (sensor_params.spice), the d_cosim wrapper of the phase generator |
| tools/ | measurement scripts that the benches run after ngspice, the Yosys script, the logic bench wrapper |
| tests/ | pytest cases of the measurement scripts, the phase generator testbench |
| signoff/ | the configuration, the locked limits and the pending list |

## Results

RESULTS_TABLE

## Simulation time

TIME_NOTE
