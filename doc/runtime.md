# Simulation time

The plan allows a 10 ms whole-filter transient at most 5 minutes of CPU time on one thread, so
that the full sign-off run stays near 30 minutes on 8 cores. The first cut misses that budget by
about three times.

## Measured run

One 10 ms transient of the gain deck at tt (whole filter at transistor level, kit cells of
pbp_ctrl included, 1165 MIM units, gear integration, 1 us maximum step) was run once with
`/usr/bin/time -v ngspice -b run.sp` on the deck that `signoff sim signoff/potbandpass.toml gain
--corner tt` writes, with the transient stretched to 10 ms.

| Figure | Value |
|---|---|
| CPU time, user | 878 s (14.6 min) |
| Wall time | 20 min 27 s |
| Share of one core | 71% |
| Time points | 113,240 (about 226 per clock period) |
| Gain at 1.36 kHz, from the same run | -0.14 dB |

The machine ran ten other ngspice jobs on its 8 cores at the same time, so the CPU time reads
somewhat high. A run on an idle machine was not made.

## Why it is slow

Each clock period holds about 226 time points, because every clock edge, every phase edge of the
clock generator and every charge transfer forces small steps. The kit flip-flops of pbp_ctrl need
gear integration and clock edges given in 1 ns points (see the failure notes), which add points
at every edge. With the trapezoidal rule and default tolerances the run took about two thirds of
that time, but the control logic counted on the wrong edges.

## What was done about it

The gain and THD decks measure over two whole input periods instead of three (8.95 ms runs),
and the wake deck runs 3.5 ms, which is enough for the settling it measures. The gain bench still
runs 27 times in a full sign-off run, at three corners with eight mismatch samples each, so that
run takes about an hour on 8 cores.
