..
   ==========================================================================
   startup_overshoot.rst
   Start-up pull-down overshoot and release
   ==========================================================================

Start-up pull-down overshoot and release
========================================

Cause. With only the VX comparator deciding, the pull-down took VG 80 to
140 mV past its final value (scratch wake transients of the schematic), because node X must charge before VX shows
the pnp conducting and the release came late. Fed only from VBP, the pull
also reached hundreds of µA while cascode_bias's own start-up briefly
pulled VBP to about 0.1 V. After release the pull gate decayed only through
its diode, so the pull-down stayed on.

Fix. A scaled copy of the mirror current is taken from the pull gate, so
the pull fades as the branch current nears its final value. A limiter of
four long pfet_01v8 devices in series bounds the feed to about twice its
normal value, and the release signal shorts the pull gate to VSS.

The copy and the limiter did not stop the core from running far above its
final current, and the pull-down was later replaced by a replica clamp (see
the note VREF far above 600 mV on every wake).
