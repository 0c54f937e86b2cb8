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
(peak 603 mV and 606 mV, settling within 10 µs). The release also waits for
the copy to pass half of the clamp's target current, and the bias kick is a
weaker nfet of L = 8 µm. Three recorded attempts (wake bench at ff_hot,
schematic) gave four, six and two of the six wakes above 660 mV, the last
peaking at 1.81 V. The vref_peak row stays open at ff_hot with that figure.
The remaining path is the amplifier sinking VG during the kick, which the
next step must remove at its source, for example by holding the tail off
until the bias has settled.
