# ------------------------------------------------------------------------------
# rectreg_bridge.py  Device table of the bridge leaf
# ------------------------------------------------------------------------------
# Each MOS row: kind, name, drain, gate, source, body, W, L, nf, reason.

NAME = "rectreg_bridge"
PORTS = [("AC1","b"),("AC2","b"),("VOUT","b"),("VDD","b"),("VSS","b"),("G1","i"),("G2","i"),("W1","b"),("W2","b")]
DEVICES = [
 ("p","P1","VOUT","G1","AC1","W1",1200,0.5,60,"pass 1200/0.5: 5.8 ohm tt, 20 um fingers"),
 ("p","P2","VOUT","G2","AC2","W2",1200,0.5,60,"pass 1200/0.5: 5.8 ohm tt, 20 um fingers"),
 ("n","N1","AC1","AC2","VSS","VSS",600,0.5,30,"low side 600/0.5: 3.4 ohm tt"),
 ("n","N2","AC2","AC1","VSS","VSS",600,0.5,30,"low side 600/0.5: 3.4 ohm tt"),
 ("p","WA1","W1","VDD","AC1","W1",40,0.5,4,"well to AC1 while AC1 is above VDD"),
 ("p","WB1","W1","AC1","VDD","W1",40,0.5,4,"well to VDD while AC1 is below VDD"),
 ("p","WA2","W2","VDD","AC2","W2",40,0.5,4,"well to AC2 while AC2 is above VDD"),
 ("p","WB2","W2","AC2","VDD","W2",40,0.5,4,"well to VDD while AC2 is below VDD"),
 ("cw","CW1","AC1","VSS","150f","AC1 strap"),
 ("cw","CW2","AC2","VSS","150f","AC2 strap"),
 ("cw","CW3","VOUT","VSS","150f","VOUT strap"),
 ("cw","CW4","G1","VSS","40f","gate 1 route"),
 ("cw","CW5","G2","VSS","40f","gate 2 route"),
]
