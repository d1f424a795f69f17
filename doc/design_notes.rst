Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures
name the run that made them and whether it simulated the schematic or the model.
