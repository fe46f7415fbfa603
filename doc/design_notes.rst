Design notes
============

Each note keeps a design failure met while building bugwake, with its cause and the fix. Figures name the run that
showed them.
