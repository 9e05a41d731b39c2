# Error budget

chroma-span drives the antenna port of a band group 1 MB-OFDM transmitter whose output is capped by the FCC emission mask. What we need from it is linearity and flatness at a known, low output level, not power. The targets for gain flatness, back-off from P1dB and output noise follow from the mask and from the EVM limit of the standard. Every computed figure on this page comes from `make budget` (chroma_span.budget with numpy, seed 368, and seeds 368 to 375 for the spread of the signal peaks, about 30 s).

## Output level

The mask of 47 CFR Part 15, Subpart F (ultra-wideband operation) allows -41.25 dBm/MHz, which over one 528 MHz band is -41.25 + 10 log10(528) = -14.0 dBm. The driver is designed for -14.0 dBm average output during a band slot.

The FCC measures average emission with a 1 MHz resolution bandwidth and a 1 ms averaging time. With the time-frequency codes that hop over bands 1 to 3, each band is occupied one third of the time. If the averaging spans the hops, a hopping transmitter could therefore put 10 log10(3) = 4.8 dB more into each band during its slot. We do not take this credit, because the fixed-frequency codes stay in one band and would get none, and because it depends on how the measurement treats hopping. The driver is sized for -14.0 dBm in the slot as if it were not averaged, and the 4.8 dB is kept as margin.

| Ref | Assumption | Effect if it does not hold |
| --- | --- | --- |
| A1 | No hopping credit, -14.0 dBm average in the slot | Taking the credit moves the operating point 4.8 dB closer to P1dB |
| A2 | Driver output equals the EIRP (0 dBi antenna, no loss after the driver) | Each dB of loss after the driver comes out of the back-off margin |
| A3 | All 128 tones carry QPSK | Slightly pessimistic for PAPR, since the standard leaves some tones empty |
| A4 | Gain ripple is not equalized tone by tone | Pessimistic, since a per-tone channel estimate removes static ripple |
| A5 | Compression is AM/AM only | AM/PM adds error, which the back-off margin must absorb |
| A6 | Transmitter EVM limit is -17 dB at every data rate | The driver share scales with it |

## Signal peaks

The envelope of a 128-tone OFDM symbol can in theory reach 10 log10(128) = 21.1 dB above its average, but this does not happen in practice. We generated 100,000 symbols of random QPSK on all 128 tones, 4x oversampled through a 512-point IFFT, and measured the peak-to-average ratio (PAPR) of each symbol.

| Statistic | Value |
| --- | --- |
| Theoretical maximum | 21.1 dB |
| Per-symbol PAPR exceeded by 1e-4 of the symbols | 11.7 dB |
| Largest per-symbol PAPR seen | 12.6 dB |
| Envelope power exceeded by 1e-4 of the samples | 9.6 dB |

Over eight seeds (368 to 375) the 1e-4 point lies between 11.63 and 11.81 dB, with a standard deviation of 0.07 dB. At -14.0 dBm average the 1e-4 symbol peak reaches -2.3 dBm, 0.7 dB above the -3 dBm P1dB requirement, so the rarest peaks see a little more than 1 dB of compression. The compression figures below include this.

## EVM allowance

The transmitter EVM limit is taken as -17 dB (14.1 %) for all data rates. This is the commonly quoted value of the transmitter constellation error in ECMA-368 (High Rate Ultra Wideband PHY and MAC Standard). It is an assumed value (A6) and should be checked against the edition in use.

The driver gets -27 dB (4.5 %), a tenth of the allowance in power, which leaves the rest to the DAC, mixer, LO phase noise and filters. Its share is split into three parts that add as a root sum of squares. Ripple gets the largest part because, as shown below, compression and noise are easy to meet at this output level.

| Part | Share | Sets |
| --- | --- | --- |
| Gain ripple across a band | -30 dB (3.2 %) | Flatness |
| Compression | -32 dB (2.5 %) | Back-off from P1dB |
| Noise | -35 dB (1.8 %) | Output noise density |
| Sum (RSS) | -27.1 dB (4.4 %) | |

## Gain ripple

If the gain varies by ±r dB across a band and the receiver fits one complex gain for the whole band, each tone is left with an error equal to its deviation from the mean gain. For a sinusoidal ripple the RMS error is

EVM_ripple ≈ (ln 10 / 20) · r / √2 = 0.081 r  (r in dB)

and a linear tilt from -r to +r gives 0.066 r. The -30 dB share then allows r = 0.39 dB, or 0.78 dB peak to peak within any one band. The helper checks the formula on the 128 tones with one and two ripple cycles (-30.0 dB) and with a tilt (-31.8 dB). The slope across the whole band group is not limited by EVM, only by the 9 dB minimum of S21. Phase ripple counts against the same share, with φ radians RMS adding an EVM of φ.

## Compression

The driver is modeled as a memoryless Rapp amplifier with smoothness p = 2,

A_out = A_in / (1 + (A_in / A_sat)^(2p))^(1/(2p))

with A_sat set so that the output P1dB is exactly -3 dBm (A_sat is then 2.2 dB above P1dB for a single tone). The OFDM signal (4,000 symbols) is scaled to the average output, passed through the model, demodulated by FFT and compared tone by tone with what was sent, after fitting one complex gain. The Rapp curve has no third-order term, so we also ran a cubic model, A_out = A_in (1 - c A_in²) with the same P1dB and held flat past its maximum, as a check.

| Average output | Back-off from P1dB | EVM, Rapp p = 2 | EVM, cubic |
| --- | --- | --- | --- |
| -14 dBm | 11 dB | -48.1 dB | -42.0 dB |
| -12 dBm | 9 dB | -40.7 dB | -37.9 dB |
| -10 dBm | 7 dB | -34.0 dB | -33.8 dB |
| -9 dBm | 6 dB | -30.9 dB | -31.8 dB |
| -8 dBm | 5 dB | -28.1 dB | -29.7 dB |

At -14.0 dBm the compression error is far below its share. The -32 dB share is reached at 6.4 dB of back-off (Rapp) or 6.1 dB (cubic), so EVM alone asks for an output P1dB of about -7.6 dBm. The -3 dBm requirement gives 11 dB of back-off and leaves about 4.6 dB for loss after the driver (A2), AM/PM (A5) and the spread of P1dB over the corners. The 0 dBm stretch goal gives 14 dB, where the output's 14 dB back-off row reads -59.7 dB (Rapp) and -48.1 dB (cubic).

## Noise

For additive noise, EVM_noise² = N0 B / P_signal with B = 528 MHz and P_signal = -14.0 dBm. The -35 dB share allows an output noise density N0 of -136.2 dBm/Hz, or 34 nV/√Hz across the 50 Ω load. For scale, a stage with 9 dB of gain and a 10 dB noise figure puts out about -174 + 9 + 10 = -155 dBm/Hz, some 19 dB below this, so noise will not set any device size.

## Targets

| Target | Value | Basis |
| --- | --- | --- |
| Average output during a band slot | -14.0 dBm | Computed from the FCC mask over 528 MHz (A1, A2) |
| Transmitter EVM limit | -17 dB | ECMA-368, transmitter constellation error (assumed value, A6) |
| Driver EVM share and its split | -27 dB, split -30 / -32 / -35 dB | Design choice |
| Gain flatness within any one band | 0.78 dB peak to peak (±0.39 dB) at most | Computed from the ripple share (A4) |
| Back-off from output P1dB | 6.4 dB at least for EVM, 11 dB with P1dB = -3 dBm | Computed with the Rapp and cubic models (A5) |
| Output noise density | -136.2 dBm/Hz (34 nV/√Hz into 50 Ω) at most | Computed from the noise share |
