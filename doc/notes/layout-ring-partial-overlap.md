# Latch row abutted to the cascode row overlapped guard rings partly

The latch PMOS and the cascode PMOS have different widths, so their shared horizontal ring overlapped only in part, and Magic reports a partial overlap of one layer between two subcells as an error. Rows that are not column for column the same now keep 0.7 um between ring centres, close enough for their n-wells to merge. The mirror and cascode rows keep abutting, because their devices match one for one.
