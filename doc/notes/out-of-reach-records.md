# Out-of-reach records read as missing files

## Symptom
`signoff run signoff/core.toml` reported row a1 as `error a1: out_of_reach of a1: there is no file attempt 1: M6 at 1 uA ...` (CI run of 2026-12-25). The verdict stayed SIGNOFF OPEN, because a1 is in `signoff/pending`, so CI passed, but the row was an error rather than a measured miss recorded as out of reach.

## Cause
The row's `out_of_reach` listed the three attempts as sentences. signoff takes each entry as the path of a record of one attempt and looks for that file.

## Fix
Each attempt has its own record, `doc/notes/stage1-gain-attempt-1.md` to `-3.md`, cut from `doc/notes/stage1-gain-below-budget.md`, which now sums them up. The row lists the three paths. `signoff run signoff/core.toml --only spec` then reports `fail a1: 35.15931 dB (at least 46) at ss_hot` with the note `a1 is unmet and recorded as out of reach`.
