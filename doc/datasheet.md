# orpine-force datasheet

orpine-force is a force-balance readout for a MEMS capacitive accelerometer on SKY130. It closes a second-order switched-capacitor delta-sigma loop around the sensor's proof mass, keeps the mass centred with duty-coded electrostatic force, and returns the acceleration as a bitstream at 250 kHz whose mean is the acceleration in units of full scale (FS). Every sampling, reference and integrating capacitor is a floating nfet_01v8_lvt gate capacitor in deep n-well, biased at 0.75 V or more gate to channel, so the integrators pass charge and their transfer rests on the area ratio Ao/Am1. No MIM capacitor is used. The first integrator is drawn and extracted, and the phase generator is taken through Yosys and OpenROAD.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | OTAs, bias, input common-mode hold |
| vddd | supply | equal to vdda | phase generator, clock drivers, switches, comparator |
| vss | supply | 0 V | ground |
| ibias | input | 10 uA sunk by the IP | bias reference |
| vcmi | input | 0.16 V | virtual ground of both OTAs, channel plate of every gate capacitor |
| vcmo | input | 1.03 V | output common mode, gate level of Ao and the DACs at rest |
| vforce | input | 1.50 V | electrode high level, upper DAC gate level |
| clk | input | 1 MHz, 50% | four slots a frame, acted on at both edges |
| rst_n | input | vddd | reset, active low |
| e1, e3 | output | 0 or vforce | outer electrodes of the sensor |
| mass | inout | about vcmi | proof mass |
| bit | output | vddd | bitstream, 1 for a positive acceleration (towards e3) |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Frame rate | 250 kHz (clk / 4) |
| Signal band | 1 kHz (OSR 125) |
| Sensor | Calpha = 834 fF (C0 = 417 fF a gap), Kdelta = 0.448, w0 = 2.0e4 rad/s, damping 1.5, 1 pF on each electrode and 0.5 pF on the mass |
| Full scale | a_FS = (1 + R)·Cref/Calpha = 0.928 in units of position, R = Calpha·Kdelta/Cref = 0.934, Cref = 400 fF |
| Reference charge | Qref = 1.20 pC a frame (design), measured 1.201 to 1.210 pC |

After rst_n rises the phase generator holds both integrators in reset for 256 frames while the electrodes alternate bit-1 and bit-0 frames, and the loop then starts with a bit of 0. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

## Performance

ROWS

## Curves

Each curve was drawn by tools/plots.py from the run that its footer names.

CURVES

## Records

RECORDS
