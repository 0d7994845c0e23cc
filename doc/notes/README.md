# Design notes

One note a design failure met on the way: what was run, what went wrong, its cause and its fix.
A deck named scratch/... is a one-off deck run while that block was first designed (2026-12-20);
those decks are not kept in the repository, and the block benches of stage 2 replace their
figures. Every other deck or command named in a note is in the repository.
