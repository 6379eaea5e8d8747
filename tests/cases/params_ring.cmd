# Block parameters with the drawn ring's extraction, its switched-out bank plates tied to their nodes.
# They were made on 2026-12-23 on the working tree of 472af11 with the tied-plate ring and the
# rebalanced PFD, with
#   signoff sim signoff/javspecpll.toml blocks --corner C --out build/run/blocks-C
#   signoff sim benches/crossings.toml blocks --corner C --out build/crossings/blocks-C
# rtl/band_tables.py reads them.
for corner in tt ss_hot ff_cold; do
    cp build/run/blocks-$corner/spec/blocks/$corner/params.txt tests/cases/params_ring_$corner.txt
done
for crossing in ss_cold_low ff_hot_low ss_bcs ff_wcs sf fs; do
    cp build/crossings/blocks-$crossing/spec/blocks/$crossing/params.txt tests/cases/params_ring_$crossing.txt
done
