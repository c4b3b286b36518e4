# Driver too weak near dropout

The driver was first sized for the planned 120 uA at X = 1.0 V (w = 5 at l = 0.5). At
ss_cold and 1.45 V, X = 1.0 V then held only 1.07 V at 3 mA (drv_dc, ss_cold), and even
w = 8 needed X = 1.03 V for 1.2 V at 3 mA. Near dropout the pass device leaves saturation
while the diode keeps its whole Vsg across it. The mirror ratio then falls well below 25,
and the diode takes more current as G is pulled toward 0.3 V. The driver is now w = 12, so
3 mA needs X = 0.93 V at ss_cold. The price is a G2 of 25 mS at 3 mA instead of the 20 mS
in the loop budget.
