# Divider speed at ss_hot

Written by `benches/mmd_fmax.py` (`make mmd-fmax`) from a clean clone of 53eeae2. The div-20 deck of `signoff/mmd.toml` runs at ss_hot with fck bisected from 1.2 to 4 GHz to 25 MHz; a run works when fb's period reads 20 ck periods within 0.01.

| Netlist | Highest working fck (GHz) | First failing fck (GHz) |
|---|---|---|
| extracted | 1.850 | 1.875 |
| schematic | 2.950 | 2.975 |

Extracted to schematic: 0.63.
