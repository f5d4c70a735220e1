Phase noise at 1 MHz by source, an estimate (ISF and .noise), oscillator alone

| Source | Mechanism | L at 1 MHz (dBc/Hz) | Share (%) | Without tail capacitor (dBc/Hz) |
|---|---|---|---|---|
| cross pair | white | -120.0 | 45.5 | -110.0 |
| cross pair | flicker | -120.0 | 45.5 | -130.0 |
| tail device | white | -130.0 | 4.5 | -120.0 |
| coil | white | -130.0 | 4.5 | none |
| coil | flicker | none | 0.0 | none |
| all | | -116.6 | 100 | -109.5 |

| Impulse sensitivity | With tail capacitor | Without |
|---|---|---|
| tank rms | 0.7684 | 0.7442 |
