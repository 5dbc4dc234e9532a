# ngspice session started without a circuit

**Seen.** A trim search run from a relative folder printed only "No circuit loaded!" warnings for every command, then failed much later on a missing vector.

**Cause.** The session started ngspice in its run folder with the deck path relative to the caller's folder, so ngspice could not open the deck. ngspice reports that as a warning and stays up.

**Fix.** The session resolves the deck path before starting ngspice and refuses a missing deck. "no circuit loaded", "there aren't any circuits loaded" and "no such file or directory" now void a run. A unit test covers both.
