# SDPL gates in SKY130

Ten gates after the paper's Figures 1 and 2 (`src/itsy_slice/cells/sdpl.py`), each a row cell
drawn by the same builder as the CMOS cells:

| cell | Y | source-connected input | restoration |
|---|---|---|---|
| sdpl_inhibit_tg_1 / _pull_1 | !A & B | B | TG: nfet gated by !A passes B; Pull: nfet pull-down gated by !B |
| sdpl_dual_tg_1 / _pull_1 | !A \| B | B | TG: hvt pfet gated by !A passes B; Pull: hvt pfet pull-up gated by !B |
| sdpl_and2_1 | A & B | B | nfet gated by A passes B (the inverter on A drives the logic) |
| sdpl_or2_1 | A \| B | B | hvt pfet gated by A passes B |
| sdpl_andn3_1 | !A & !B & C | C | pull-down gated by !C |
| sdpl_orn3_1 | !A \| !B \| C | C | pull-up gated by !C |
| sdpl_andp3_1 | C & !(A & B) | C | pull-down gated by !C |
| sdpl_orp3_1 | C \| (!A & !B) | C | pull-up gated by !C |

Devices: logic nfet_01v8_lvt / pfet_01v8_lvt (L >= 0.35 um); restoration pull-ups pfet_01v8_hvt;
restoration pull-downs and the nfets of restoring inverters nfet_01v8 — **a departure from the paper**:
SKY130 has no high-threshold nfet.

**Thresholds on one diffusion.** The paper's 65 nm process allows lvt and hvt devices side by side on a
strip; SKY130 does not. Magic's full deck asks 0.74 um between an lvt and an hvt device (lvtn.9), 0.36 um
between lvt and standard-Vt devices (lvtn.3a) and 0.415 um from a standard-Vt gate to lvt diffusion
(lvtn.3b); lvtn and hvtp layers keep 0.38 um. The builder therefore breaks the diffusion between threshold
classes and keeps these gaps (`_diff_gap` in `cells/rowcell.py`), merges lvtn/hvtp shapes closer than their
spacing, keeps lvtn 0.38 um inside the cell edge (a neighbour's full-width hvtp band may reach its edge)
and draws hvtp out to an edge it nearly touches. The abutment array (every cell beside every cell, N and
FS) is clean in both DRC decks. The cost is area: the SDPL gates are 1.3-2.0x their kit counterparts
(`reports/sdpl_gates.md`).

**Checks on the extraction.** `devicerules.py` matches every extracted transistor to the description's
transistor under the same gate and checks its model against its role (logic: lvt with L >= 0.35 um;
restoration: pfet_01v8_hvt / nfet_01v8) and nfet W >= 0.42 um. The roles (source-connected inputs) are
exported in `lib/itsy_sc/roles.json` for the invariant checker.
