..
   ==========================================================================
   layout_stale_channel_tracks.rst
   Trim array tracks drawn again in the amplifier
   ==========================================================================

Trim array tracks drawn again in the amplifier
==============================================

Cause. The layout script keeps its channels' tracks and taps in global
arrays, keyed by channel name and net. Opening a cell did not clear them,
and the amplifier's gate channel has the same name as the trim array's.
When the amplifier drew its channels, the trim array's eight leftover
gate tracks were drawn into it as well, at the same heights as the
amplifier's own tracks. Some of them merged with VSS, DP, DN and VCN and
the rest floated, so neither rule deck nor LVS reported anything. They
were found by reading the amplifier's metal2 back from its GDS.

Fix. Opening a cell now clears the channel arrays, so every cell draws
only its own tracks. The trim array and the core do not share a channel
name and were not affected.
