Devices shifted by one-sided gate contacts
==========================================

The bias generator's rows have gate contacts on one side only (``topc 0`` or ``botc 0``), so that the
strips can leave the other side on metal1. Magic then reported metal1 spacing errors (met1.2) between
every gate contact and the stub that joined it to its bar. The kit's generator centres the whole
device, contact included, on the cell's origin, so the channel moved 0.155 um (NMOS) or 0.18 um (PMOS)
away from the contact side and the contacts no longer sat where the script placed the stubs. The script
now measures the channel's centre in each generated cell and places the cell so that the channel is
centred on the row.
