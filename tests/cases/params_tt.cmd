# Made on 2026-12-20 between 14:22 and 14:29 UTC from commit 497ad60 with the working copies of
# blocks/bias.spice, blocks/cp.spice and blocks/sdfd.spice, which were being changed and were not yet
# committed (the pump gave 4.11 uA UP at code 0 and 16.4 uA at code 6). The first run, at 13:59 from
# commit c0a7574, had an earlier pump.
SIGNOFF_BLOCKS_JOBS=2 signoff sim signoff/javspecpll.toml blocks --corner tt --out build/blocks/tt2
cp build/blocks/tt2/spec/blocks/tt/params.txt tests/cases/params_tt.txt
