# Mid level lost after a VHI sag

A VHI sag to half (VHI at VMID) in receive or transmit leaves the mid switch on but with its bootstrap run down, since the trickle from VHI stops while VHI sits at VMID and S never falls to ground for a refresh. After VHI returns the output hangs between 3.8 and 4.6 V under the transducer load and is still 0.8 V below VMID at the end of the record, 3 us after the rails are valid again, and the mid switch carries 333 uA through the return before the release floor. A VHI drop to zero keeps every leg below 0.3 uA through its return and settles 0.12 us after the rails are valid. Why the sag does not re-hold as the drop does has not been traced yet. The earlier mid switch without the enable supply switch behaves the same.
