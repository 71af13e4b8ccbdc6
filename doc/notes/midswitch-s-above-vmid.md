# S rose 0.57 V above VMID

The OUT-gated tie loses its drive as OUT nears VMID, so late in the up-to-mid edge MA carries the current alone. Widening both pair devices made it worse, because the faster edge carries more current. MA is now twice MB, and the peak is 0.29 V.
