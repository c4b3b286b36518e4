# aurel_ea: mirror in strong inversion cut the gain

The first mirror was pfet_01v8_lvt w=2 l=8 at 0.3 uA. That puts it in strong inversion (Vsg about 0.8 V at tt), so its saturation voltage exceeded the 0.15 to 0.2 V that the PMOS cascode leaves across it. It sat in triode, and ea_dc at tt read a DC gain of 52 dB with the swing range already shrinking.

We changed the mirror to pfet_01v8_lvt w=6 l=4, which runs in weak inversion (Vsg about 0.5 V at tt) and is saturated with 0.18 V across it. We also made the NMOS cascodes l=2 and built each sink from four unit copies of the bias diode. ea_dc at tt now reads 64.6 dB.
