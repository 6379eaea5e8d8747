# Made on 2026-12-20 between 15:10 and 15:16 UTC from commit a4b8d93, every block committed. The pump
# (blocks/cp.spice) changed after the first run at 13:59, so the file was made again from the committed
# pump (16.4 uA at code 6).
SIGNOFF_BLOCKS_JOBS=2 signoff sim signoff/javspecpll.toml blocks --corner tt --out build/blocks/tt_4
cp build/blocks/tt_4/spec/blocks/tt/params.txt tests/cases/params_tt.txt
