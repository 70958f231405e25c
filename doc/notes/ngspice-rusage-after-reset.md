# No CPU time printed after reset

A deck that ran `alterparam`, `reset` and a transient, then `rusage time` or `rusage totaltime`, printed no CPU line at all in ngspice-45, so a bench that took its CPU figure from the log had nothing to read.

## Cause

After `reset` the rusage statistics of the reloaded circuit are not printed. Without a reset they are printed, but they add up over every analysis of the circuit.

## Fix

Each deck runs `benches/cpu_seconds.sh` through `shell` at its end. The script walks up from its own shell to the ngspice process and prints `cpu_s` from that process's user and system time, so the figure covers the whole run whatever the deck did. `tests/test_cpu_seconds.py` checks it against a process that burns a known amount of CPU.
