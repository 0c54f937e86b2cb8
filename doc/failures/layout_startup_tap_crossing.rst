..
   ==========================================================================
   layout_startup_tap_crossing.rst
   Bias unit sources crossing the start-up logic taps
   ==========================================================================

Bias unit sources crossing the start-up logic taps
==================================================

Cause. The start-up's PMOS well first stacked the logic row, then the
turned bias units, then the target mirror row. The bias units' sources
came down to the VDD track of the logic row's diffusion channel, which
was that channel's lowest track, so they ran past every track that the
logic row's drains reach from below. The layout script refused the source
tap of xmtail, which ran into a VG tap of the pull-up gain units, before
anything was written.

Fix. The bias units sit along the well's lower edge and their sources go
straight down to the ring. Their drains and gates go up into the channel
under the logic row, on its lowest tracks, and the logic row's gates come
down to the tracks above them, so the taps from below and from above
never meet.
