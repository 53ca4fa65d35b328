Empty device cells from the layout script
=========================================

The first run of the layout script wrote every generated transistor,
resistor and capacitor as an empty cell, and the extraction shorted all ports
together.

Cause. The script defined its own ``snap`` procedure for the 5 nm grid. The
kit's device generators call Magic's ``snap`` command to save and restore the
grid setting, and got the script's procedure instead.

Fix. The helper is called ``on_grid``, and the script says that no helper may
take the name of a Magic command.
