# Design notes

These notes keep the reasons behind the sizes, every design failure met on the way with its cause and fix, and each attempt at a limit that is still missed. Figures name the run that made them. Unless a note says otherwise they come from schematic simulation in ngspice 45 with the kit's PSP models.

## Pass units

The coarse unit is one PMOS of 12 um (four fingers of 3 um) at minimum length. The `pass_units` bench gives 0.361 mA at ss_hot, VIN 1.1 V and V_SD 90 mV, against the 0.34 mA that 63 units need to carry 20 mA with margin.

The fine unit departs from the plan. The plan asks for one device drawn longer than minimum instead of narrower. A single PMOS of 0.5 to 0.6 um width and 0.4 to 0.6 um length was tried first (scratch runs, operating points at the five corners). Its ratio to the coarse unit spread from 45 to 62 at L = 0.4 um and from 64 to 91 at L = 0.5 um, because a long device lacks the coarse device's short-channel behaviour, so no single size held the 10% carry budget. A stack of three minimum-length PMOS of 0.55 um tracks the coarse device instead, since each element keeps the coarse unit's channel length. It is electrically a device three times longer, drawn from short segments.

Fine units per coarse unit, `pass_units` at each corner, units at V_SD = V_DO of each range entry (VIN = 1.0 V + V_DO):

| corner | RANGE 0 | RANGE 1 | RANGE 2 | RANGE 3 |
|---|---|---|---|---|
| tt | 61.03 | 60.50 | 59.87 | 59.36 |
| ss_cold | 61.53 | 60.89 | 60.15 | 59.55 |
| ss_hot | 61.23 | 60.51 | 59.67 | 58.97 |
| ff_cold | 60.78 | 60.34 | 59.83 | 59.40 |
| ff_hot | 60.63 | 60.17 | 59.64 | 59.19 |

So 64 fine units are 1.04 to 1.09 coarse units everywhere. The fine range always overlaps the next coarse step, so a carry leaves no current that the loop cannot reach, and the step at a carry is at most 9% of a coarse unit (about 5 fine units). A fine unit carries 37 uA at ff_cold and RANGE 3, inside the 50 uA budget.
