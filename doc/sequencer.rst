wake_seq is synthesised and placed and routed by the stock OpenROAD-flow-scripts flow on
sky130hd from flow/config.mk and flow/constraint.sdc (``make seq_flow``, or the seq_flow bench
of signoff/logamp.toml). The flow times and repairs the block in one session at two corners,
slow (sky130_fd_sc_hd ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), which bracket the
macro's 1.6 V to 2.0 V and 0 C to 70 C except above 1.95 V, the kit's highest fast view. Cell
and net delays carry a 5% early and late derate, and hold is repaired to a margin of 0.1 ns.
The clock is 10 us, the delay outside the block is 0 to 2 us on each port, and each output
drives 20 fF.

The figures below are from the seq_flow bench of the clean-clone CI run of commit 71aa9d0
(started 2026-12-24 06:12 UTC), read from the flow's own reports (gate level, after routing).
The die is 45 um x 45 um (2025 um2), the least that holds a pair of the stock power grid's
met4 and met5 straps, with a core of 34.5 um x 32.6 um in 12 rows. It holds 60 cells besides
fill and taps: 9 flip-flops, 30 multi-input gates, 6 inverters, 4 clock buffers and 11
buffers from timing repair, covering 628 um2 (56% of the core). In that run (OpenROAD 26Q2, Yosys 0.69) the worst setup slack after
routing was 7996.87 ns at the slow corner (from wake, behind its 2 us outside the block, to
the ready register), the worst hold slack 0.13 ns at the fast corner (the removal check of
rst_n at the ready register), and routing left no DRC violation, no antenna violation and no
unrouted net. The flow took 85.7 s of wall time and 88.3 s of CPU time with one make job.
These are the rows seq_setup_slack, seq_hold_slack and seq_route in the results.
