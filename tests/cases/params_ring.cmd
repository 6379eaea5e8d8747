# Block parameters with the drawn ring's extraction at tt, ss_hot and ff_cold, copied on 2026-12-21 from
# the CI run of 2884390 (bench blocks at each corner). rtl/band_tables.py reads them.
for corner in tt ss_hot ff_cold; do
    cp build/signoff/javspecpll/spec/blocks/$corner/params.txt tests/cases/params_ring_$corner.txt
done
