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
and the run that made it. The block figures below come from the same clean-clone CI run, on commit
126bd86. OTA1 and int1 are simulated from their extracted layouts, the other blocks from the
schematic.

![loop bench at tt](loop_tt.png)

The plot shows the loop bench at tt with 0.5 V DC input. The bridge sits in state +1 or 0 for whole
periods, and the 128-period triangular mean holds 1.50 V. The clock arrives at 10.2 µs, and the load
current builds to about 190 mA within 5 µs of it. It was drawn by tools/plot_loop.py (`make plots`)
from the loop run at tt of the clean-clone CI run on commit 126bd86.

| Block | Figure | tt | Worst corner | Bench |
|---|---|---|---|---|
| OTA1 | phase margin, lower of p1 and p2, extracted | 84.8° | 81.5° at ff_cold | ota1 |
| OTA1 | common-mode settling after a charge step, overshoot | 28.9 ns, 0.41% | 32.7 ns at ss_hot, 0.98% at ss_cold | ota1_cm |
| OTA1 | input offset referred to the output, mean and 3σ of 10 samples | −24.3 to +25.6 mV | | ota1_offset |
| OTA2 | phase margin | 85.9° | 85.3° at ff_cold | ota2 |
| OTA2 | common-mode settling, input common mode less vcm_ota | 4.5 ns, −25.6 mV | 4.7 ns at ss_hot; −10.4 to −25.6 mV over the corners | ota2_cm |
| int1 | largest charge-transfer error, extracted | 0.27% | 0.41% at ss_hot | int1 |
| quantizer | thresholds in feedback steps | 0.502 | 0.494 at ff_cold, 0.510 at ss_cold | summer |
| quantizer | StrongARM decision with 1 mV | 0.59 ns | 1.19 ns at ss_cold | strongarm |
| clocks | least non-overlap gap | 4.78 ns | 3.05 ns at ff_cold | clockgen |
| bridge | path resistance at 187.5 mA | | 1.48 Ω at ss_hot | bridge |
| bridge | latest edge after the strobe | 6.5 ns | 10.2 ns at ss_hot | loop |
| bridge | fastest node slew, one leg switched against 250 to 350 mA | 6.7 V/ns | 8.9 V/ns at ff_cold | leg |
| trim DAC | span at code 63 / code 0 | +174.6 / −169.1 mV | +135.6 / −131.4 mV at ss_cold | trim_dac |
| trim DAC | σ of the step from code 31 to 32, 10 samples | 0.114 LSB | 0.145 LSB at ss_cold | trim_dac |
| trim DAC | settling after power-up | 13.9 µs | 15.5 µs at ss_cold | trim_start |
| supervision | clock stopped to both legs low | 0.74 µs | 1.02 µs at ss_hot | supervisor |
| supervision | VDD dropped to both legs low | 0.26 µs | 0.26 µs at ff_cold | supervisor |
| noise | in-band output noise (estimate from .noise) | 115.0 µVrms | 122.7 µVrms at ss_hot | noise |

Offsets before and after trim come from the model and the trim search, which are not built yet. The
schematic's own output offset at mid-code, with the DAC's half-LSB current, is not measured as a
row either.
