# Node creeping to 8.4 V

The node between the FLOOR gate-clearing cascode and its hold device drifted up by drain-induced leakage. The lengths were swapped so that the long device is the cascode.
