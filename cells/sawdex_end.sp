* SAWDEX lane end
.subckt sawdex_end vdd vss ibias txp txn linep linen clkp clkn rxep rxen rxop rxon

* bias and receive common mode
xbias vdd vss ibias vbn vbrx vcm bias

* driver, ratio arms and balance
xcore vdd vss vbn txp txn xap xbp xan xbn linep bp linen bn txcore

* hybrid transformers, coil 1 to the pin and coil 2 to the balance node against its dot
xtp xap linep bp xbp vss transformer
xtn xan linen bn xbn vss transformer

* pin ESD
xesdvddp vdd linep vss diodevdd_2kv
xesdvssp vdd linep vss diodevss_2kv
xesdvddn vdd linen vss diodevdd_2kv
xesdvssn vdd linen vss diodevss_2kv
* estimated pad and bump capacitance, the kit's bondpad model being empty
cpadp linep vss 80f
cpadn linen vss 80f

* estimated wiring from the bridges to the coupling capacitors
cwireap linep vss 15f
cwirean linen vss 15f
cwirebp bp vss 15f
cwirebn bn vss 15f

* AC coupling and receive amplifier
xcouple vss vcm linep linen bp bn gap gan gbp gbn coupling
xamp vdd vss vbrx gap gbp gan gbn outp outn rx_amp

* half-rate slicers, even tracks on clkp high and odd on clkn high
xeven vdd vss outp outn clkp clkn rxep rxen vbn slicer
xodd vdd vss outp outn clkn clkp rxop rxon vbn slicer
.ends sawdex_end
