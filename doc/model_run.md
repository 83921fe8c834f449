# Model run

This page records the model benches: the full transistor comparison of
`make model_curve`, and the CPU time of both model benches in the CI run of
commit 35ce94d (`.ci/run` in a fresh clone with an empty HOME, exit 0,
SIGNOFF PASS for ottis, 695 s of wall time in all). The model
and its inputs are described in the README (Model).

## Compression curve against the transistors

`make model_curve` at commit ac25d95 ran the model bench at every corner with
transistor points at 12, 14 and 16 dBm (OTTIS_TRANSISTOR_POWERS=12,14,16),
on the own extracted netlist of the top cell, four runs at once with one
thread each. Each cell gives the model's compression, the transistors' and the
magnitude of the difference, in dB.

| Corner | 12 dBm | 14 dBm | 16 dBm | Model P1dB |
|---|---|---|---|---|
| tt | 0.007 / 0.022 / 0.015 | 0.043 / 0.098 / 0.055 | 0.180 / 0.293 / 0.114 | 20.7 dBm |
| ss_cold | 0.001 / 0.009 / 0.008 | 0.004 / 0.022 / 0.019 | 0.039 / 0.115 / 0.076 | 21.7 dBm |
| ss_hot | 0.012 / 0.048 / 0.036 | 0.052 / 0.160 / 0.108 | 0.176 / 0.439 / 0.263 | 21.3 dBm |
| ff_hot | 0.094 / 0.161 / 0.067 | 0.231 / 0.344 / 0.113 | 0.467 / 0.627 / 0.159 | 19.2 dBm |

The limit of model_agreement (12 dBm) and of model_agreement_16 (16 dBm) is
0.3 dB. Every point meets it. The transistor figures at 12 and 14 dBm equal
those of the power and power14 benches in CI 35ce94d at each corner to the
digits printed.

Harmonics at ANT at 12 dBm, model and transistors, in dBc:

| Corner | H2 | H3 |
|---|---|---|
| tt | -56.4 / -53.5 | -67.1 / -57.1 |
| ss_cold | -53.2 / -51.1 | -79.5 / -67.8 |
| ss_hot | -50.2 / -48.9 | -64.3 / -53.6 |
| ff_hot | -49.8 / -45.2 | -46.7 / -42.3 |

## Where the model is worst, and why

The model predicts less compression than the transistors at every point. At
12 dBm its largest error is at ff_hot (0.067 dB), where compression is largest.
At 16 dBm its largest error is at ss_hot (0.263 dB, 0.037 dB inside the limit),
although compression is largest at ff_hot.

The transistor runs record how far each gate line's mean moves from its rail
at power. GRX, the gate line of the off RX series arm, moves most, and most at
ss_hot:

| Corner | 12 dBm | 14 dBm | 16 dBm |
|---|---|---|---|
| tt | 6 mV | 8 mV | 13 mV |
| ss_cold | 6 mV | 10 mV | 15 mV |
| ss_hot | 24 mV | 39 mV | 67 mV |
| ff_hot | 7 mV | 11 mV | 16 mV |

The off RX arm conducts on the negative peaks and pumps GRX through its gate
resistor, and at ss_hot (ss, VDD 1.08 V, 105 C) the driver that holds GRX low
is weakest. A higher GRX turns the off arm on further, which adds compression.
The model holds every gate line at its level as an ideal source, so it does not
see this shift. That the shift explains the whole ss_hot error has not been
shown by a separate run.

For the RX shunt arm srx, the lumped gate and body paths carry more
capacitance than the arm's measured Coff, so its own drain-source capacitance
reads about -15 fF at every corner. The model keeps that value, which keeps
the arm's off admittance as measured, and prints a note.

## CPU time per corner

CPU time of each model bench in CI 35ce94d, from its log: the characterisation
decks (levels.sp, arms.sp and sparameters.sp, then bodies.sp), the Python
model, and the transistor deck of the model bench (the -10 dBm reference and
12 dBm, and 16 dBm at ff_hot). Wall time is from the bench's command to its
last log line, with at most 8 runs on the 8 cores.

| Bench | Part | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| model_small | characterisation, ngspice | 8.8 s | 7.7 s | 5.0 s | 8.8 s |
| model_small | model | 0.5 s | 0.3 s | 0.4 s | 0.5 s |
| model_small | wall | 10 s | 9 s | 6 s | 10 s |
| model | characterisation, ngspice | 8.9 s | 7.5 s | 4.7 s | 9.2 s |
| model | model curve | 16.7 s | 15.3 s | 15.8 s | 15.5 s |
| model | transistors, ngspice | 87.3 s | 90.7 s | 92.8 s | 137.2 s |
| model | wall | 114 s | 114 s | 115 s | 163 s |

The spec stage of signoff/ottis.toml, both model benches included, took 468 s
of wall time in that run. In make model_curve the transistor deck with three
powers took 197 to 202 CPU s at each corner.
