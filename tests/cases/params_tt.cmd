# Made on 2026-12-20 between 13:59 and 14:06 UTC from commit c0a7574 with the working copies of
# blocks/bias.spice, blocks/cp.spice and blocks/sdfd.spice, which were being changed and were not yet
# committed (pump code law at 1.44 uA a step, code 6 gives 14.4 uA).
SIGNOFF_BLOCKS_JOBS=2 signoff sim signoff/javspecpll.toml blocks --corner tt --out build/blocks/tt1
cp build/blocks/tt1/spec/blocks/tt/params.txt tests/cases/params_tt.txt
