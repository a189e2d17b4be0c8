# A procedure named switch

The input switch was first drawn by a procedure named `switch`. That replaced Tcl's own `switch`, which the kit's device generators use, so every generator call after it stopped with "can't use non-numeric string as operand" and no device was drawn. Magic still exited with 0 and wrote a GDS.

Fix: the procedure is `input_switch`. The build's check for "^Error" in Magic's log does not catch such a message, so the log is worth a look after a change that draws nothing new.
