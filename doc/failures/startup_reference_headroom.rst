..
   ==========================================================================
   startup_reference_headroom.rst
   Start-up clamp reference short of headroom at 1.57 V
   ==========================================================================

Start-up clamp reference short of headroom at 1.57 V
====================================================

Cause. The clamp reference of the start-up stacks three bias units
(xmrfs1 to xmrfs3) over the shift unit xmshft, whose source sits on
VEBREF. SHIFT is VEBREF plus one NMOS gate-source voltage, about 1.4 V at
ss_cold with −40 °C, and after release SENSE lifts it further. At ss_cold
with 1.57 V (the slow corner less 50 mV of ripple) xmrfs3 kept 36 mV of
VDS − VDSsat in ``make headroom`` on the schematic, under the 50 mV rule.

Fix. xmshft and the eight copy units xmcnv1 to xmcnv8 became low-VT
NMOS of the same size. The clamp's ratio rests on the match of the shift
unit to its copies, which the change keeps, and SHIFT drops by the
difference in threshold. xmrfs3 then keeps 177 mV at ss_cold with 1.57 V
and 208 mV at the low-resistor cold crossing (``make headroom``,
schematic, commit e7e8564). The wake and power_on benches (``signoff sim``
with ``--schematic`` at tt, ss_cold and ff_hot) gave the same peaks and
settling as before, and the ss_cold wake and power_on rows were met on the
extracted macro (``signoff sim`` at ss_cold).
