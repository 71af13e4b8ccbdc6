# 22 uA through the over-voltage reset

A PMOS gated by the over-voltage detector's output sat at VHI minus a threshold and stayed on. It was replaced by an NMOS gated by the inverted output, and a keeper lifts the output node fully to VHI.
