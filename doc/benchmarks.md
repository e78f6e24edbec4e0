# Benchmarks

## Model loads in the device tables

`dogmid lut` runs one ngspice process a corner, and that process loads the kit's models once for every length of both devices. We compared this with one process a length and device, on the same grid, with `benches/study/lut_loads.py`. Both sides run one ngspice thread at a time, one run after another, at tt and 27 C. The script also checks that both give the same drain currents.

The run below is `.venv/bin/python benches/study/lut_loads.py` on 2026-12-24, on a machine with 8 cores, all usable by the process.

| run | processes | time |
|---|---|---|
| all 16 instances in one deck | 1 | 7.4 s |
| one instance a deck | 16 | 51.5 s |

The ratio is 6.98. An earlier run of the same script on the same machine and day gave 6.3 s against 52.4 s, a ratio of 8.33, so the single-load time moves by about a second from run to run. The two sides' drain currents differ by at most 9.3 nA against a largest current of 2.53 mA.

A single-instance run took 3.2 s on average in that run. The sweep itself grows with the number of instances, which keeps the ratio under 16.

## The table command

`make lut`, which runs `dogmid lut nfet_01v8 pfet_01v8 --corners tt,ss,ff`, took 7.3 s of wall time and 20.0 s of user time on the same machine and day, with its three corners running side by side. It wrote six tables of 15 MB each into `build/lut`.
