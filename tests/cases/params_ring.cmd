# Block parameters with the drawn ring's extraction. tt, ss_hot and ff_cold were copied on 2026-12-21
# from the CI run of 2884390 (bench blocks at each corner). The six crossings were made on 2026-12-22
# in a clean clone of a924803 (build/gds and build/extracted copied from the shared tree) with
#   SIGNOFF_BLOCKS_JOBS=1 signoff sim benches/crossings.toml blocks --corner C --out build/crossings/blocks-C
# rtl/band_tables.py reads them.
for corner in tt ss_hot ff_cold; do
    cp build/signoff/javspecpll/spec/blocks/$corner/params.txt tests/cases/params_ring_$corner.txt
done
for crossing in ss_cold_low ff_hot_low ss_bcs ff_wcs sf fs; do
    cp build/crossings/blocks-$crossing/spec/blocks/$crossing/params.txt tests/cases/params_ring_$crossing.txt
done
