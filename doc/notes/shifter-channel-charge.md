# Input channel charge over-stressed the cascode

A 0.42/6 input NMOS gated by the pulse pushed its drain, under the cascode, to 10.2 to 10.8 V at fast as its channel formed. A short 0.42/0.5 pulse switch above a long tail device with its gate on VMID now sets the current.
