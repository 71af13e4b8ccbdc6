# Shifter input cascodes saw VHI across their gates

The soa bench put 9.0 V from gate to drain (9.7 V at fast) on the pull-up shifter's input cascodes in the orders where VHI stands while VMID is absent. Their gates were on VMID, at 0 V, and the idle mirror leaked their drains up to VHI.

The cascodes now take their gate from a port of their own (shield). The pull-up shifter ties it to FLOOR, which the clamp holds at VHI/2 before release and which equals VMID after it, and the mid-switch shifter ties it to VMID, whose pair never rises above VMID plus the bootstrap. With the change the same run read 6.3 V at worst, on a one-shot node, and no shifter device was among the worst. tx at tt was unchanged (12.9 ns, 91.8 pJ).
