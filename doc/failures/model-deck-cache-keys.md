# Model bench: the deck cache reused nothing at first

The first form of the deck cache keyed each deck by its whole text and the whole content of every file it included. Two runs of the model bench at tt one after the other, with --out in two folders, reused none of the 17 decks, and a copy of the project with the planted filter fault reused none either (`signoff sim signoff/rawtide.toml model --corner tt`, 2026-12-21).

Three things differed between runs that simulate the same circuit. signoff points SPICE_USERINIT_DIR at a folder of each run, and the key held that path. The start-up file in it names the project's root in its sourcepath, which differs in signoff's copy for a fault. The bench's cells file begins with a comment that names the bench (model or loop), and it holds every cell of the library, so the filter fault changed every deck's key.

The key now takes the start-up file by content with the project's root taken out, drops comments, and counts only the subcircuits that the deck instantiates. The second model run then reused all 17 decks with the same figures, the loop's block extraction and the model bench shared 6 decks at tt, and the fault's copy reused the 10 decks that do not hold the filter and still missed phase_margin (35.9 degrees).
