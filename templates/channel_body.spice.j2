* {{ cell }}: retimer, level shifter, driver and switch pair of a dac8 channel of {{ units }} units
.subckt {{ cell }} D CLK CLKB SW OUTP OUTN VDDD VDDA VSS
XRETIMER D CLK CLKB Q QB VDDD VSS retimer
XSHIFTER Q QB OUT OUTB VDDD VDDA VSS level_shifter
XDRIVER OUTB OUT GP GN VDDA VSS driver
XSWITCH SW GP GN OUTP OUTN VDDA {{ switch_cell.cell }}
.ends {{ cell }}
