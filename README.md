# BASIL

BASIL is a three-level transmit pulser for one CMUT element of a wearable ultrasound probe, built at transistor level on SKY130. It drives the element to ground, to a mid rail VMID or to VHI (9 to 10 V) at 5 MHz with 20 ns edges. Each output leg is held by a latch that a pulse-triggered level shifter writes, so the gates keep their states with no static current while the element listens. A power-on state clamp holds every latch in its off state until all rails are valid, so no rail order can turn on two legs at once.

```
 up   ─┐                      ┌─ one-shot ─ shifter ─ high-side latch ─ pull-up pair ─┐
 mid  ─┼─ translators (1.8 V ─┼─ one-shot ─ shifter ─ floating latch ─── mid switch ───┼── OUT ── 15 pF ∥ 20 kΩ
 down ─┘    to VMID)          └─ one-shot ──────────── latch, driver ─── pull-down pair ┘
          clamp: rail detectors, holds, well selector, FLOOR switch and stack
```

## Results

Every figure below comes from the `signoff run signoff/basil.toml` of the commit that carries this file, on the schematic (transistors with estimated wire loads; no block is drawn yet). A row that is not met stands in `signoff/pending` with its reason.

RESULTS_TABLE

## Use

The project needs `signoff` (the project's sign-off command, installed on the design machine) together with ngspice and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
make setup && make tx        # Python packages, then the 5 MHz burst at typical
make test                    # tests of the figure scripts
```

`make rx`, `make powerup`, `make startup` and `make clamp` run the other benches at typical (`CORNER=slow_hot` picks another corner), `make signoff` runs every check, and `make plots` redraws the datasheet's curves. CI runs `.ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, `basil.sp` the top level |
| benches | ngspice decks, one per row group |
| figures | the scripts that turn a bench's waveform into figures |
| tests | tests of those scripts, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review, design notes |
