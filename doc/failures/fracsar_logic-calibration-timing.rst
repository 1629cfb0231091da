fracsar_logic: calibration arithmetic missed setup at the slow corner
======================================================================

What failed
  The first run of the stock OpenROAD flow (sky130_fd_sc_hd, slow corner ss_100C_1v60 with a 5 %
  derate) gave a setup slack of -7.23 ns. Every failing path started at COMP and ended at the trim
  register (-6.0 to -7.2 ns) or at the sum of the vote estimates (up to -1.9 ns). The RTL
  simulations in Icarus and through d_cosim have no gate delays and could not show it.

Cause
  The last repeat of a vote frame is taken on the falling edge in cycle 30, and the same edge
  loaded the trim from that comparison: the count, the majority, the 14-bit sum of the votes, the
  mean rounded toward zero and the clamp all lay between COMP and the trim register. The
  comparator decides up to 25 ns after the rising edge that fires it, which leaves about 6 ns of
  the half cycle, and the chain needs about 14 ns at the slow corner.

Fix
  The take in cycle 30 registers only the frame's RAW (already kept for the outputs) and the
  majority of the repeats. The trim and the vote sum are loaded from these registers on the
  falling edge in cycle 31, a whole cycle later. The trim slices hold their plates on VREFN while
  PHI1E is high and apply the trim only after it falls in cycle 3, so the later load changes no
  conversion. The logic bench checks the trim outputs with the new edge, and the flow bench
  reads the slack at both corners.
