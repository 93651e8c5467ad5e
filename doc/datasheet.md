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

Each gate driver also watches the clock and its partner's decision. A leg follows its decision only
while the partner's is low, so the two legs can never be driven high together, and a clock that
stops at either level, or never starts, puts the bridge in state 0 within about 1 µs. With VDDH up
and VDD absent or falling, the drivers hold both legs low, and they let go only a few microseconds
after VDD has come up. The loop starts cleanly whenever the clock arrives.

The offset trim works with cal high: the loop then sees a shorted input, and the mean of qp − qn
shows the output offset. The trim code moves the output by about 5.5 mV a step at tt.

## Results

The results table in the README lists every row of the specification with its figure, its corner
and the run that made it. All figures so far come from the schematic. The block figures below come
from the same CI run.

![loop bench at tt](loop_tt.png)

The plot shows the loop bench at tt with 0.5 V DC input, from the schematic. The bridge sits in
state +1 or 0 for whole periods, and the 128-period triangular mean holds 1.50 V from 25 µs on. The
load current builds to about 190 mA within 10 µs of the first clock edge. It was drawn by
tools/plot_loop.py (`make plots`) from the loop run at tt of a local sign-off run on commit 2e22929,
whose tt figures (1.5012 V, 88.2%) differ from the README's CI run only by the start-up hold delay
added since.

| Block | Figure | tt | Worst corner | Bench |
|---|---|---|---|---|
| OTA1 | DC gain | 73.2 dB | 70.6 dB at ss_hot | ota1 |
| OTA1 | phase margin, lower of p1 and p2 | 83.0° | 75.7° at ff_cold | ota1 |
| OTA2 | DC gain | 64.2 dB | 61.9 dB at ss_hot | ota2 |
| OTA2 | phase margin | 85.9° | 85.3° at ff_cold | ota2 |
| bridge | path resistance at 187.5 mA | 0.98 Ω | 1.48 Ω at ss_hot | bridge |
| trim DAC | span at code 63 / code 0 | +158.7 / −153.7 mV | +148.6 / −143.9 mV at ss_cold | trim_dac |
| trim DAC | step from code 31 to 32 | −0.064 LSB from 1 | −0.073 LSB at ss_hot | trim_dac |
| int1 | largest charge-transfer error | | 0.37% at ss_cold | int1 |
| noise | in-band output noise (estimate) | 117.5 µVrms | 127.0 µVrms at ss_hot | noise |
