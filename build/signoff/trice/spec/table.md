| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm at a 0.9 V PA supply | at least 3 |  | dBm |  |  |  | not measured |
| Overall efficiency, RF out over all DC power including the driver | at least 18 |  | % |  |  |  | not measured |
| Peak drain-source voltage of the nfet_01v8 switch | at most 1.9 |  | V |  |  |  | not measured |
| Second harmonic at the antenna | at most -25 |  | dBc |  |  |  | not measured |
| Total DC power of both supplies | at most 22 |  | mW |  |  |  | not measured |
| Overall efficiency at typical (stretch) | at least 30 |  | % |  |  |  | not measured (stretch) |
| Output power inferred from the detector through the typical curve, untrimmed, 50 ns after enable; mean and 3 sigma of mismatch | at least -2, at most 2 |  | dB |  |  |  | not measured |
| Time from enable until the inferred power stays within 2 dB of the output power | at most 50 |  | ns |  |  |  | not measured |
| Wrong window bits over the test sequences of the whole circuit, typical | at most 0 |  |  |  |  |  | not measured |
| Wrong window bits over the test sequences of the whole circuit | at most 0 |  |  |  |  |  | not measured |
| Output power of the model against the transistors, magnitude of the difference | at most 0.5 |  | dB |  |  |  | not measured |
| Failed checks of the self-checking sequencer bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Violations after routing | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
