# Transient runs slowed by clock breakpoints

The wake run of 250 us took about 8 minutes at tt, and the 15 ms top run would have taken hours. ngspice kept 5 ns steps long after the sequencer had finished.

The clock was a PWL with a vertex every 0.25 ns on each edge, repeated with `r=0` and gated off after 100 cycles by a behavioural source. Gating hides the waveform but not the breakpoints: the repeated PWL kept placing 40 breakpoints in every microsecond, and each breakpoint cuts the next step. With the same clock gated the run was cut from the breakpoints down to the circuit's own activity (130 us of wake in 53 s instead of several minutes).

The clock became a PULSE with ngspice's pulse count, first 100 cycles, so there are no breakpoints once it stops. It now stops two cycles after amp_rst falls (see the note on wake bench time).

Figures here are from schematic runs of the named bench and corner, with `signoff sim` or plain ngspice on the same decks.
