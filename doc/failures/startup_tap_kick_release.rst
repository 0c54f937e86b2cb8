..
   ==========================================================================
   startup_tap_kick_release.rst
   Start-up release on a tap kick at ff_hot
   ==========================================================================

Start-up release on a tap kick at ff_hot
========================================

Cause. With the start-up's clamp put together with the enlarged core and
amplifier, the wake bench at ff_hot (schematic) woke with VREF at about
1.83 V for 8 µs on four of its six wakes, and at tt and ss_cold VREF stayed
near 300 mV, held by the clamp. The clamp's copy of M1 still had the first
cut's geometry (four fingers of W = 5 µm, L = 8 µm), so it no longer tracked
the mirror of four fingers of W = 8 µm, L = 20 µm. At ff_hot a second path
remained. When cascode_bias kicks VBP low, the amplifier's tail jumps up and
its 600 µm² input pair, whose well is tied to the tail, couples the jump
into both taps. VX follows the X-side tap through R2a (now only five units)
to about 0.61 V while VG still sits at VDD, so the VX comparator released the
start-up with no branch current, and the amplifier then slewed VG down.

Fix. The copy of M1 now has M1's own geometry, which closed tt and ss_cold
(peak 603 mV and 606 mV, settling within 10 µs). Four recorded attempts at
ff_hot followed (wake bench, schematic start-up with the other blocks
extracted): the matched copy alone left four of six wakes near 1.83 V; a
release that also waited for the copy to pass half of the clamp's target
left all six there, because the target had barely started when the copy
passed it; that gate with a weaker bias kick (an nfet of L = 8 µm in place
of L = 1 µm) left two; the weaker kick without the gate left one wake at
824 mV. The last is kept. On the extracted macro that wake reaches
1017 mV (sign-off run), and the vref_peak row stays open at ff_hot. The
remaining path is the amplifier sinking VG during the kick, which must be
removed at its source, for example by holding the amplifier's tail off
until the bias has settled.
