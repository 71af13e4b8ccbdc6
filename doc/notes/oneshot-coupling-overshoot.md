# One-shot delay node overshot VMID

Using the next inverter's long gate (l = 4) as the delay capacitor coupled the fast restore edge into its output, which reached 6.0 V. MIM delay capacitors, a short next stage and a 0.42/1 restore PMOS fixed it.
