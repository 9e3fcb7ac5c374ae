* OTA: input pair and mirror load
.subckt samref_ota t ina inb out vg da vss
xpair t ina inb da out samref_ota_pair
xload da out vg vss samref_ota_load
.ends samref_ota
