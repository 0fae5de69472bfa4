# Calibration on the dco bench's band tables

Runs of 2026-12-25 on the working tree of commit a7cae43 with the changes
named in each run. Every figure is a model figure: the logic in Icarus
closed around `model/plant.py`.

## Band tables

Each corner's dco bench, on the schematic, gives the tank fit from which
`measure/dco.py bands` writes every band's frequency at fine codes 0 and
127, 1/f² being linear in the fine code between them in the plant.

```
signoff sim signoff/rodclk.toml dco --corner C --samples 0 -j 1 --out build/bands_C
SIGNOFF_DIR=build/bands_C/spec/dco/C python3 measure/dco.py bands > tests/cases/dco_bands_C.txt
```

| corner | cover_mhz | band_code, fine_code | bands that hold 4.000 GHz (fine code) | band steps at mid-range | ngspice analysis |
|---|---|---|---|---|---|
| tt | 11.92 | 32, 77 | 32 (77.1), 33 (32.7) | 43.9 to 66.3 codes, over 63 at the carries into bits 3 to 5 | 389 s |
| ss | 5.97 | 39, 99 | 39 (98.7), 40 (16.6) | 54.9 to 82.2 codes, over 63 at 31 of the 63 carries, 82.2 at 39/40 | 351 s |
| ff | 14.87 | 24, 53 | 23 (104.1), 24 (53.7), 25 (20.2) | 33.0 to 52.4 codes | 401 s |

The dco figures equal those of the CI run of commit 3c25eca in the README's
table. The three runs ran side by side, each on one thread.

## Logic bench

`signoff sim signoff/rodclk.toml logic --out build/logic_*`, with the case
`measured_bands` at tt, ss and ff added to `benches/logic/cases.py`.

| run | logic | result | calibration | CPU in simulations |
|---|---|---|---|---|
| 1 | `rtl/` of a7cae43 | 21 cases, 1 failure: measured_bands at ss, `cal_fail` set. The search moved between bands 39 and 40 until its four moves ran out. measured_bands at tt (band 32, fine 78) and ff (band 24, fine 53) passed | 10,816 to 12,455 cycles in the passing cases | 115.4 s |
| 2 | the band nearer code 64 kept when the next band is the one just left (attempt 1) | 21 cases, 0 failures, but measured_bands at ss ended in band 40 at fine code 16.6: band 39 was left as pinned after its integrator crept to 127 while DIV returned from about 4 ns late (traced cycle by cycle), so the rule had no settled code of band 39 to compare | 10,816 to 12,455 cycles, 12,111 at ss on the table | not recorded |
| 3 | attempt 1 and a pin only after a DIV count slip beyond the end (attempt 2) | 21 cases, 1 failure: registers, "calibrate bit ignored". measured_bands at ss: band 39 settled at 98.7, band 40 at 16.6, band 39 kept and taken from its settled code. The write that requests calibration reached the REF domain after more than the case's 10 cycles, because the longer calibration moved the PCLK phase at the write: at two phases tried in a trace the request took effect 79 and 39 ns after the write returned, and the handshake's worst case is about 14 cycles | 10,826 to 15,673 cycles | 118.8 s |
| 4 | as run 3, with the registers case waiting 16 cycles | 21 cases, 0 failures, reset test 0 unknown outputs | 10,826 to 15,673 cycles: cold_start 12,497, 13,782 and 10,826 at tt, ss and ff; measured_bands 13,873 (band 32, code 77.1), 15,673 (band 39, code 98.7) and 12,065 (band 24, code 53.7) | 140.0 s (1 min 57 s elapsed) |

Run 4 is the logic of the commit that adds this record. `pytest -n 3 tests`
on the same tree: 498 passed.
