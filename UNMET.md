# Figures not yet met

One row per figure the library does not meet yet. CI prints this file; a release is tagged only when the table is empty.

| figure | target | now | where |
|---|---|---|---|
