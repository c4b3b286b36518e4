# aurel_bias: a range change kicked VOUT through the cascode lines

With 100 uA and RANGE rising (range_change, tt, 1.8 V, schematic), VOUT rose 132 mV within
0.2 us and fell 48 mV when RANGE fell again. In the same run vcn jumped from 0.79 V to
1.04 V against its new level of 0.87 V, vcp fell from 0.59 V to 0.27 V against 0.50 V, and
CMP rose 157 mV. The four-unit legs are switched at their drains, and while they are out
their drains rest at a rail (VIN for the PMOS legs of vbn and vcn, VSS for the NMOS legs of
vbp and vcp). Switching them in dumps that charge into lines that carry only a few tens of
femtofarads. The NMOS cascodes, whose gate rose 250 mV, then conducted far above their bias
for a fraction of a microsecond and pushed that charge through Cc into VOUT.

Two attempts that did not hold:

1. Ramping the leg switches and the replica-resistor shorts at Iu over 0.5 pF, so the lines
   move over a few microseconds. The shorts and the legs then pass through their thresholds
   at different times, so the replica drop is briefly a fifth or five times too large: vcp
   fell to 0.34 V and VOUT moved 74 mV up and 112 mV down at tt.
2. Closing the shorts through a latch only once the legs were fully in. That window left
   five units in the whole replica resistor, vcn reached 1.7 V and VOUT rose 472 mV.

Fix: the legs and shorts switch at once as before, and each line carries about 2 pF of MIM
(vbn and vcn to VSS, vbp and vcp to VIN). The dumped charge then moves a line by a few
millivolts, and the line reaches its new level through its diode in about a microsecond.

With the capacitors alone, the fall of RANGE at ss_cold still lifted VOUT by 46 mV within
0.2 us (range_change, ss_cold, 1.45 V): the sharp edge of `normal` on the Rx switch in
aurel_fb put 45 mV on X through Cx. `normal` now comes from a slow inverter (l=16) with
about 1 pF on its output, so it moves over about a microsecond, and VOUT stays within 6 mV
of its level through that edge in the same run.

At default tolerances the bench read 70.5 mV at ss_cold, from one clock-edge spike 20 us
after RANGE fell. With reltol 1e-4 and half the step it reads, on the schematic:

| Corner | Eco to normal | Normal to eco | Steady clock-edge spikes, eco |
|---|---|---|---|
| tt | 23.1 mV | 24.9 mV | 23.1 mV |
| ss_cold | 14.3 mV | 25.2 mV | 33.6 mV |
| ff_hot | 25.0 mV | 39.9 mV | 2.1 mV |

In this bench boost stays high at ss_cold, so there strong and the bias lines never leave
five units and only `normal` changes.
