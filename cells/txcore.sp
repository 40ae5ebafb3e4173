* Transmit core
.include tx_driver.sp
.include hybrid_rc.sp

.subckt txcore vdd vss vbn txp txn xap xbp xan xbn ap bp an bn
xdriver vdd vss txp txn np nn vbn tx_driver
xarms vdd vss np nn xap xbp xan xbn ap bp an bn hybrid_rc
.ends txcore
