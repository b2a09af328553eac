# Layout: make layout passed on an old GDS

Magic runs the script in batch and exits without an error status when the script stops on a Tcl error, and the recipe only checked that build/core.gds existed. After a script error, `make layout` therefore passed, and the sign-off judged the GDS of the run before. The recipe now deletes build/core.gds first, and the script writes the GDS as its last step, so a script that stops leaves no GDS and the recipe fails.

Shown by `make layout` with a script error (a missing key in the reader of a folded resistor), followed by `signoff extract signoff/core.toml core`, which reported devices of the old netlist.
