# ALCENT aggregator width fault record

The planted fault aggregator_width (tests/faults/aggregator_width.patch)
draws the aggregator's lower output device M3 (L = 20 um) 15 um wide instead
of 12 um, against 12 um of its partner M1. This record shows what the fault
does to the model's ratio r, to the model bench and to the tracking bench,
each run once on a patched copy and once on a clean copy at tt_27C_1v80.

## 1. Runs

Both copies were made from the work tree with
`rsync -a --exclude build ./ COPY/` and built with `make all`. The patched
copy then took `patch -p1 < tests/faults/aggregator_width.patch` and
`make netlists`. Each bench was run from the root of its copy by the
commands below.

| Copy | Bench | Command |
|---|---|---|
| clean | model | `signoff sim signoff/alcent.toml model --corner tt_27C_1v80 --out ../runs/ma_clean_model` |
| patched | model | `signoff sim signoff/alcent.toml model --corner tt_27C_1v80 --out ../runs/ma_patch_model` |
| clean | tracking | `signoff sim signoff/alcent.toml tracking --corner tt_27C_1v80 --out ../runs/ma_clean_tracking` |
| patched | tracking | `signoff sim signoff/alcent.toml tracking --corner tt_27C_1v80 --out ../runs/ma_patch_tracking` |

In every run the seven cells and the divider ran from the C-only extraction
of the drawn array, and the aggregator, buffer, bias and injector from their
schematics. The model bench simulates its block runs and the whole-circuit
centroid through the same netlists, so the transistor side of the model
comparison ran on the extracted array.

## 2. Figures

The table gives the figures that the two benches printed at tt_27C_1v80.

| Figure | Clean | Patched | Limit |
|---|---|---|---|
| model: aggregator ratio r | 1.000282 | 1.242382 | |
| model: slope of r against outb (1/V) | 0.00838 | 0.01357 | |
| model: error_mv, model against transistors | 0.0146 mV | 0.0306 mV | at most 1 mV (model_agreement) |
| tracking: error_mv, worst settled error | 0.756 mV | 11.78 mV | at most 4.5 mV (tracking_typical) |
| tracking: rise_us, slowest 10 to 90 percent step | 40.9 us | 35.3 us | at most 350 us (step_time) |

The model bench also prints the deviation of each position from the ideal
centroid, for the circuit and for the model. The table gives them for the
patched copy.

| Position | Circuit (mV) | Model (mV) |
|---|---|---|
| 1 | -10.435 | -10.422 |
| 2 | -10.475 | -10.463 |
| 3 | -10.655 | -10.648 |
| 4 | -10.933 | -10.934 |
| 5 | -11.259 | -11.269 |
| 6 | -11.575 | -11.595 |
| 7 | -11.827 | -11.857 |

## 3. Result

The wider M3 raises r by 24 percent and pulls Vout down by 10.3 to 11.8 mV
in the tracking run, so tracking_typical misses its limit and the fault is
caught. The clean copy meets the row with 0.756 mV. The model follows the
fault through its r and stays within 0.031 mV of the transistors, so
model_agreement does not catch it, which is expected because it compares two
views of the same faulty circuit.
