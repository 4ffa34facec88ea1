* Schematic copies of the PDHC pair and the IF load, for device probes

* Extraction renumbers the drawn core's devices, so each copy is driven by ideal buffers of its
* pins in the running mixer and carries exactly the currents and voltages of the drawn leaf.
.include ../build/xschem/pdhc.spice
.include ../build/xschem/load.spice

* Pin voltages of the PDHC pair
ECOPYXP COPYXP 0 xdut.xcore.XP 0 1
ECOPYXN COPYXN 0 xdut.xcore.XN 0 1
ECOPYVBA COPYVBA 0 xdut.VBA 0 1
xpdhccopy COPYXP COPYXN COPYVBA 0 pdhc

* Pin voltages of the IF load, with its own supply to keep its current out of the power figure
ECOPYVDD COPYVDD 0 VDD 0 1
ECOPYIFP COPYIFP 0 IFP 0 1
ECOPYIFN COPYIFN 0 IFN 0 1
ECOPYVCTRL COPYVCTRL 0 xdut.VCTRL 0 1
xloadcopy COPYVDD 0 COPYIFP COPYIFN COPYVCTRL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 load
