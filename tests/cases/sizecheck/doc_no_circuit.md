# Detector bias

A design note whose device table sits under a heading other than Circuit.

## Devices

| device | kind | drain | gate | source | bulk | count |
|---|---|---|---|---|---|---|
| `MR` reference diode | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `ibias` | `ibias` | `vss` | `vss` | 1 |
