# Corner runs

Figures of the corner sweep.

## Cross corners

An old record of the crossings.

| a | b |
|---|---|

## Later section

Text that must stay.
