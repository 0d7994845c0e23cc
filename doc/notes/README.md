# Design notes

Each note records one design failure met on the way: what was run, what went wrong, its cause and
its fix. Attempts at a row that stays pending are recorded here too, one note an attempt. Read the
notes of a block before you change it.

A deck named scratch/... in an older note was a one-off deck, run while that block was first
designed and not kept, so you cannot rerun it. The block benches now print those figures. Every
other deck or command that a note names is in the repository.
