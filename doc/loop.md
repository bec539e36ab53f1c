# Loop and frame timing

## Signal flow

The proof mass is the middle plate of the sensor's differential capacitor. In each 4 us frame the electrodes e1 and e3 swap twice, at the start of h4 and of h6, while the mass is switched onto one input of OTA1 and then the other. Each swap moves a charge of VF·Calpha·p through the mass, with opposite signs on the two inputs, so the first integrator receives the differential position charge x = -2·Calpha·p·VF in units of Qref with no common-mode part. In the same frame Cref1 returns -b·Qref. Ao samples out1 at h7 and h0 and passes a charge of Ao·u1 into the second integrator at h1 and h2, where Cref2 returns -b·Qref2. The comparator reads out2 at h3, and the decision rules the next frame:

    u1[n] = u1[n-1] + x[n] - b[n-1]
    u2[n] = u2[n-1] + a·u1[n-1] - c·b[n-1]

Here u1 is (out1p - out1n)·Am1/Qref and u2 is (out2p - out2n)·Am2/Qref2·c. With Ao/Am1 = 1/8 and Qref2 = Qref/4 = 2·(Ao/Am1)·Qref, c = 2a holds and the noise transfer is (1 - z^-1)^2.

## Half-slot table

| Signal | h0 | h1 | h2 | h3 | h4 | h5 | h6 | h7 |
|---|---|---|---|---|---|---|---|---|
| mass_cm | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 1 |
| mass_p (bit 1) | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 |
| mass_n (bit 1) | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 |
| ref1_int | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 0 |
| dac1 | !b | !b | !b | !b | b | b | b | b |
| ao_s | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| ao_t | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| ref2_int | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| dac2 | !b | !b | b | b | b | b | b | b |
| comp_clk | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 |
| elec (bit 1) | 1 | 1 | 1 | 1 | 0 | 0 | 1 | 1 |

For bit 0 the mass routing swaps (mass_n in h3 and h4, mass_p in h5 and h6) and elec is inverted. ref1_cm and ref2_cm are the complements of ref1_int and ref2_int. b is the bit of the current frame. The comparator decision is taken at h3, sampled at the start of h4 and becomes b at the next h0.

The clock drivers delay each phase so that a channel-side switch opens before the gate-side switch of the same capacitor (bottom-plate sampling), and every pair of switches on one node breaks before it makes.

## Signs

A charge Q that enters the positive summing node of an integrator lowers outn by Q/Am and, with -Q on the negative summing node, raises u by 2Q/Am. The mass is on the positive input of OTA1 for the first electrode swap of a bit-1 frame. That swap takes e1 from VF to 0 and e3 from 0 to VF, which puts VF·(C23 - C12) = -VF·Calpha·p onto the positive input. A mass displaced towards e3 (p < 0) therefore raises u1, the comparator gives bit 1, and bit 1 both subtracts Qref (the Cref1 plate on the positive input steps down from vforce to vcmo) and holds e1 high for three slots, which pulls the mass back towards e1. Both feedback paths are negative.

Ao's plate that samples outn delivers its charge to the positive input of OTA2, so u2 follows +a·u1. The Cref2 plate on the positive input of OTA2 steps down for bit 1.

## Reset

rst_n clears every register of the phase generator. After its release the generator holds both integrators in reset for 256 frames, with every capacitor at vcmo - vcmi and the mass on vcmi, while the electrodes alternate bit-1 and bit-0 frames so that the mean force on the mass is zero. The loop then starts at a frame boundary with b = 0.
