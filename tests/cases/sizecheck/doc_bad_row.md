# Detector bias

A design note whose second device row has lost its count column.

## Circuit

| device | kind | drain | gate | source | bulk | count |
|---|---|---|---|---|---|---|
| `MR` reference diode | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `ibias` | `ibias` | `vss` | `vss` | 1 |
| `MN1` mirror | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `pbias` | `ibias` | `vss` | `vss` |
