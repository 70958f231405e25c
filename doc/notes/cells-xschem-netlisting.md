# Netlisting the cells with xschem

Three things went wrong while the Makefile rule for the cell netlists was written.

## Only the last --tcl option is used

With `--tcl 'set top_is_subckt 1' --tcl 'set undo_type memory'`, xschem wrote the cell with its .subckt line commented out. You must put both settings in one option, `--tcl 'set top_is_subckt 1; set undo_type memory'`.

## A placed symbol is looked up in the working directory

xschem looks for `level_shifter.sym` in its library path and then in the current working directory, not in the folder of the schematic. Run from the project root, it wrote `x1 - level_shifter IS MISSING` into the tertiary switch netlist and still exited 0. The rule runs xschem from cells/ and fails on that text. Start xschem from cells/ when you edit the tertiary switch too.

## The top .subckt line has no parameters

xschem writes a symbol's template parameters (nf=4, ct=4p) on the .subckt line only when it netlists the cell as a child. With top_is_subckt, the line holds the ports alone and `w='nf*1.5u'` has no default. The rule appends the template parameters of the cell's own symbol, as xschem would for a child, and drops the child .subckt that xschem adds for a placed symbol.
