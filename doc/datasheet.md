# bordrive datasheet

bordrive drives an 8 Ω, 20 µH speaker directly from an H-bridge on SKY130 with a second-order
sigma-delta loop closed around the bridge nodes. Gain is 3 V/V from a differential input at 0.9 V
common mode.

## Pins

| Pin | Type | Direction | Min | Max | Note |
|---|---|---|---|---|---|
| inp, inn | analog | in | 0.6 V | 1.2 V | differential audio input, 0.6 V peak full scale, driven through 1 kΩ |
| clk | digital (VDD) | in | 0 | VDD | 2.56 MHz, 50% duty |
| ibias | analog | in | | | 10 µA into the pin |
| cal | digital (VDD) | in | 0 | VDD | high shorts the input inside, for the offset trim |
| trim0 to trim5 | digital (VDD) | in | 0 | VDD | offset trim code, trim5 is the MSB; 32 is mid-scale |
| qp, qn | digital (VDD) | out | 0 | VDD | quantizer state: qp high for +1, qn high for −1 |
| outp, outn | power | out | 0 | VDDH | bridge nodes, to the speaker |
| vdd | supply | | 1.62 V | 1.98 V | core supply |
| vddh | supply | | 2.7 V | 3.6 V | bridge supply (battery) |
| vss | ground | | | | one ground for core and bridge |

## Default conditions

Typical corner: tt models, VDD 1.8 V, VDDH 3.3 V, 27 °C, 8 Ω + 20 µH load, 2.56 MHz clock,
trim code 32, cal low. The sign-off corners are listed in signoff/bordrive.limits.toml.

## Operation

Each clock period both comparators decide on the summer's output at the strobe, and the SR latches
hold qp and qn for the period. State +1 drives outp to VDDH and outn low, −1 the reverse, and 0
holds both legs low, so a zero input idles the bridge with both low-side devices on. The first
integrator samples the filtered divider taps about 170 ns after the bridge edge, which brings the
dead time and on-resistance losses inside the loop.

The offset trim works with cal high: the loop then sees a shorted input, and the mean of qp − qn
shows the output offset. The trim code moves the output by about 4.8 mV a step.

## Results

RESULTS
