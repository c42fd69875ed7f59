# Oscillator: bias noise on the ring tails

## 1. Failure

The loop model at tt integrates 48.96 ps of jitter from 10 kHz to 50 MHz at 800 MHz against the 15 ps of the specification (run start below). It takes its ring noise from the ring noise measurement at band 7, fine 64 (765 MHz). A first estimate of 39.4 ps used kicks spaced for 787 MHz and is not used. With the flicker part left out, the model gives about 14 ps.

Every figure below is an estimate from simulated device noise (ngspice devices are silent in transient). Each comes from one run of a development testbench at tt on the schematic with wire loads. That testbench runs ring_noise::measure at band 7, fine 64, with the kick spacing taken from a first kicked run at the same code, and then model/run.py. The model's band table and sampler offsets come from the model bench's tt corner file of the starting schematic, and only the ring noise is replaced. The quantiser part (8.48 ps) and the fine LSB part (9.24 ps) belong to the loop and do not change between runs. The starting schematic is listed in the first row. Its kicks were spaced for the expected 765 MHz, which the run confirmed.

| Run | Change | Ring at fine 64 (MHz) | White (Hz^2/Hz) | Flicker (Hz^3) | L(1 MHz) (dBc/Hz) | Jitter (ps) | Ring part, linear (ps) |
|---|---|---|---|---|---|---|---|
| start | none | 765.30 | 2230 | 4.66e10 | -76.1 | 48.96 | 52.65 |
| a | RC low-pass on the tail bias, start-up bypass | 759.54 | 851 | 1.63e10 | -80.7 | 19.45 | 31.47 |
| b | a, with bias_gen M1 to M8 at twice W and L, fine mirrors and keep-alive sources larger | 742.7 | not measured | not measured | not measured | not measured | not measured |
| b2 | a, with only the fine mirrors, keep-alive sources and stage copies of vfine and vlatch at 1.4 times W and L | 762.25 | 1975 | 1.56e10 | -80.6 | 20.48 | 31.75 |

The white and flicker terms are fitted to the .noise spectra from 1 kHz to 200 MHz. The spectra do not follow white plus flicker, so a second fit from 1 to 50 MHz, the range the loop passes, and the mean spectrum itself are listed as well. The last column integrates the mean spectrum through the loop's error transfer in place of the fitted terms.

| Run | L(1 MHz), fit 1 to 50 MHz (dBc/Hz) | Jitter, fit 1 to 50 MHz (ps) | L(1 MHz), spectrum (dBc/Hz) | L(10 MHz), spectrum (dBc/Hz) | Ring part from the spectrum (ps) |
|---|---|---|---|---|---|
| start | -71.5 | 89.56 | -72.4 | -97.0 | 74.9 |
| a | -81.9 | 16.93 | -81.6 | -107.9 | 40.6 |
| b2 | -80.7 | 20.16 | -79.5 | -106.1 | 37.0 |

Run b did not reach the noise analysis. With the larger bias_gen the ring settled from 823 MHz at 11 ns to 742.7 MHz only after about 85 ns, so the kicked transient refused its crossings (0.051 periods from steady lines), and the tail currents moved with the longer reference devices.

## 2. Cause

The ring tails and tap buffers took vbn straight from the diode of bias_gen. Between 100 kHz and 30 MHz the spectrum of the starting schematic holds a shelf well above the ring's own white floor (1.1e5 Hz^2/Hz at 1 MHz, 4.0e4 Hz^2/Hz at 10 MHz, against about 1.1e3 Hz^2/Hz above 100 MHz). It rolls off near 30 MHz, the pole of the vbn line. The flicker and thermal noise of the beta multiplier, its output mirror and diode therefore modulated every tail current up to the loop bandwidth and beyond. A signed fit of the flicker to the source nodes placed about 70% of it at vbn and most of the rest at vfine.

## 3. Status

Open. The three attempts were made on a copy of the design, and none is kept in dco_core, so the jitter row stays unmet.

In run a the tails and tap buffers took a filtered copy of vbn, fed through a 1.4 MOhm res_xhigh_po_0p35 resistor (L 190) and loaded by a 0.45 pF MIM capacitor and about 1.5 pF of tail gates, a corner near 60 kHz. A W 4 NMOS bypass with its gate at the full VDD shorted the resistor for about 270 ns after the enable, timed by a 1.1 uA unit on vbd running a 0.35 pF node down to an inverter threshold, with a half-size dummy switch to take back the switch charge. The filter removed the bias_gen noise above 1 MHz and the model estimate fell from 48.96 ps to 19.45 ps, still above 15 ps. A fine step from 64 to 72 settled within 1.3% of the step 3.5 ns after it. Larger fine mirrors (run b2) did not lower the noise within the scatter of the method. A larger bias_gen (run b) slowed the start-up.

The dco bench on run a gave the figures below (power is dco_core and bias_gen together).

| Corner | Lowest (MHz) | Highest (MHz) | Band order errors | Smallest overlap (%) | Fine LSB (MHz) | Smallest fine range (%) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 191.34 | 1141.2 | 0 | 86.9 | 0.769 | 11.03 | 5.163 |
| ss_hot | 138.46 | 951.0 | 2 | not measured | 0.650 | 4.89 | 5.280 |
| ff_cold | 277.97 | 1367.8 | 0 | 151.7 | 0.892 | 12.74 | 5.184 |

At ss_hot the order errors are bands 48 and 56 at fine 0 (186.85 and 162.69 MHz against about 174 and 153 MHz from their neighbours). Each is the first point of its run. In every ss_hot run the ring first oscillates at about 2.3 times its frequency (near 400 MHz for band 48) and falls to the right frequency only 22 to 25 ns after the enable, so the first window of the bench, which opens at 23 ns, takes in the change. The filtered tail bias rises later than vbn did, which stretches that start-up. The filter is therefore not ready at ss_hot. The next step is a wider bypass (W 8 to 16) without the MIM capacitor, so that vbn_ring follows vbn as closely as the tails did before, with the resistor raised to keep the corner near 60 kHz.

Below the filter corner the spectrum of run a is higher than before (1.1e6 Hz^2/Hz at 100 kHz against 6.1e5 Hz^2/Hz), which inflates the flicker fitted from 1 kHz. The loop suppresses that range. The remaining noise at 1 to 50 MHz is not resolved by the source fit (it places it at the tails in run a and at vlatch in run b2), so it is still open whether longer tail devices or quieter vfine and vlatch paths come next. Noise analyses with single devices made noiseless can separate them.
