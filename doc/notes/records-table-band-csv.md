# Records table and the band record

## Failure

`make transistor-records` of 2026-12-24 wrote the code and supply records and then stopped at
its table step with "band.csv is not a record of this project". The records page refuses any
CSV file in `doc/records/` that is not one of its six records, so that a stray or misnamed
record can't drop out of the page unnoticed, and `make band-record` now writes `band.csv`
there.

## Fix

The page passes over `band.csv` by name, because the band record has its own page
(`doc/records/band.md`). Any other stray file still fails, and the test "the band record beside
the records is passed over" covers the new case.
