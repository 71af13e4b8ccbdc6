# Pull-down driver over its energy budget

The minimum first driver inverter cross-conducted through the whole starved ramp (0.2 pC a period, 3.47 pJ in all). A starved pull-up in that inverter removed the crowbar and supplies part of the on delay, and the leg now takes 2.89 pJ a period at tt.
