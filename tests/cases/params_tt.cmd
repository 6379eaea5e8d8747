# Made on 2026-12-20 between 14:39 and 14:46 UTC from commit 82f2dfc with the working copies of
# blocks/bias.spice and blocks/cp.spice, which were being changed and were not yet committed (the pump
# gave 4.11 uA UP at code 0 and 16.4 uA at code 6). Earlier runs at 13:59 (commit c0a7574) and 14:22
# (commit 497ad60) had an earlier pump or sources with 100 ps edges through 300 ohm.
SIGNOFF_BLOCKS_JOBS=2 signoff sim signoff/javspecpll.toml blocks --corner tt --out build/blocks/tt_3
cp build/blocks/tt_3/spec/blocks/tt/params.txt tests/cases/params_tt.txt
