# ------------------------------------------------------------------------------
# rectreg_comparator.py  Device table of the comparator leaf
# ------------------------------------------------------------------------------
# Each MOS row: kind, name, drain, gate, source, body, W, L, nf, reason.

NAME = "rectreg_comparator"
PORTS = [("VIN","i"),("VOUT","i"),("VDD","b"),("VSS","b"),("W","b"),("IBIAS","i"),("VCTRL","i"),("READY","i"),("GATE","o")]
DEVICES = [
 # common-gate input pair
 ("r","RS","VIN","SA","VSS",0.35,9,"10k: 10 mV of shift per uA"),
 ("p","IA","X","NG","SA","W",5,0.5,1,"sense device, matched to IB"),
 ("p","IB","NG","NG","VOUT","W",5,0.5,1,"reference device at the rail"),
 # bias sinks
 ("n","BD","IBIAS","IBIAS","VSS","VSS",2,2,1,"2 uA diode"),
 ("n","SB","NG","IBIAS","VSS","VSS",20,1,2,"40 uA into IB"),
 ("n","SA1","X","IBIAS","VSS","VSS",1,1,1,"2 uA arm sink: -0.4 V threshold"),
 ("n","SA2","X","IBIAS","XS","VSS",10,1,1,"20 uA more while on: turn-off offset"),
 ("n","SW2","XS","ON","VSS","VSS",4,0.5,1,"offset switch"),
 # threshold shift
 ("n","SH","SA","VCTRL","SHS","VSS",20,1,2,"shift transconductor, wide for a low Vgs"),
 ("r","RD","SHS","SHD","VSS",0.35,4.5,"5k against RS: shift gain 2"),
 ("n","SWS","SHD","ONB","VSS","VSS",4,0.5,1,"shift off while on"),
 # decision
 ("p","X1P","XB","X","VDD","VDD",2,0.5,1,"first inverter"),
 ("n","X1N","XB","X","VSS","VSS",1,0.5,1,"first inverter"),
 # re-arm detector
 ("n","RAN","RN","VIN","VSS","VSS",1,0.5,1,"trips near 0.8 V"),
 ("p","RAP","RN","VSS","VDD","VDD",0.5,8,1,"weak load"),
 ("n","ARN","AB","RN","VSS","VSS",1,0.5,1,"arm while VIN is low"),
 ("p","ARP","AB","ONDB","VDD","VDD",1,0.5,1,"disarm once the latch has settled"),
 # on latch
 ("p","ST1","SM","AB","VDD","VDD",4,0.5,1,"set while armed"),
 ("p","ST2","ON","XB","SM","VDD",4,0.5,1,"set on crossing"),
 ("n","RT1","ON","XB","RM","VSS",2,0.5,1,"reset on crossing"),
 ("n","RT2","RM","OND","VSS","VSS",2,0.5,1,"reset after blanking"),
 ("p","ONP","ONB","ON","VDD","VDD",2,0.5,1,"latch output"),
 ("n","ONN","ONB","ON","VSS","VSS",1,0.5,1,"latch output"),
 ("p","KPP","ON","ONB","VDD","VDD",0.5,2,1,"weak keeper"),
 ("n","KPN","ON","ONB","VSS","VSS",0.5,2,1,"weak keeper"),
 # blanking delay
 ("p","D1P","D1","ONB","VDD","VDD",0.5,2,1,"slow stage"),
 ("n","D1N","D1","ONB","VSS","VSS",0.5,2,1,"slow stage"),
 ("c","DC","D1","VSS",5,5,"50 fF: 2 ns blanking"),
 ("p","D2P","ONDB","D1","VDD","VDD",1,0.5,1,"restore edge"),
 ("n","D2N","ONDB","D1","VSS","VSS",0.5,0.5,1,"restore edge"),
 ("p","D3P","OND","ONDB","VDD","VDD",1,0.5,1,"restore edge"),
 ("n","D3N","OND","ONDB","VSS","VSS",0.5,0.5,1,"restore edge"),
 # pull-down path
 ("p","NAP1","NGB","ON","VDD","VDD",2,0.5,1,"gate on and READY"),
 ("p","NAP2","NGB","READY","VDD","VDD",2,0.5,1,"gate on and READY"),
 ("n","NAN1","NGB","ON","NAM","VSS",4,0.5,1,"gate on and READY"),
 ("n","NAN2","NAM","READY","VSS","VSS",4,0.5,1,"gate on and READY"),
 ("p","NBP","NG2","NGB","VDD","VDD",16,0.5,2,"drives MNF"),
 ("n","NBN","NG2","NGB","VSS","VSS",8,0.5,1,"drives MNF"),
 # level shifter into W
 ("n","LS1","LA","ON","VSS","VSS",4,0.5,1,"pull LA"),
 ("n","LS2","LB","ONB","VSS","VSS",4,0.5,1,"pull LB"),
 ("p","LP1","LA","LB","W","W",1,0.5,1,"cross-coupled load"),
 ("p","LP2","LB","LA","W","W",1,0.5,1,"cross-coupled load"),
 ("p","W1P","PGB","LB","W","W",4,0.5,1,"W buffer"),
 ("n","W1N","PGB","LB","VSS","VSS",2,0.5,1,"W buffer"),
 ("p","W2P","PG","PGB","W","W",16,0.5,2,"drives MPF"),
 ("n","W2N","PG","PGB","VSS","VSS",8,0.5,1,"drives MPF"),
 ("p","AKP","AB","A","VDD","VDD",0.5,2,1,"weak keeper"),
 ("n","AKN","AB","A","VSS","VSS",0.5,2,1,"weak keeper"),
 # arm state into W
 ("p","AIP","A","AB","VDD","VDD",1,0.5,1,"arm, true sense"),
 ("n","AIN","A","AB","VSS","VSS",0.5,0.5,1,"arm, true sense"),
 ("n","LF1","FA","AB","VSS","VSS",2,0.5,1,"pull FA once fired"),
 ("n","LF3","FA","ON","VSS","VSS",2,0.5,1,"pull FA from turn-on, before the disarm"),
 ("n","LF2","FB","A","LFM","VSS",2,0.5,1,"pull FB once armed"),
 ("n","LF4","LFM","ONB","VSS","VSS",2,0.5,1,"but never while on"),
 ("p","LQ1","FA","FB","W","W",1,0.5,1,"cross-coupled load"),
 ("p","LQ2","FB","FA","W","W",1,0.5,1,"cross-coupled load"),
 ("p","WX","W","FA","VDD","W",80,0.5,8,"feeds W from VDD from turn-on to re-arm"),
 # output stage
 ("p","PF","GATE","PG","PS","W",60,0.5,6,"turn-off pull-up to W"),
 ("p","PS","PS","TIE","W","W",120,0.5,12,"blocks PF while READY is low"),
 ("n","NF","GATE","NG2","VSS","VSS",30,0.5,3,"turn-on pull-down"),
 ("n","TN","GATE","TIE","VDD","VSS",4,0.5,1,"ties GATE to VDD while READY is low"),
 ("p","TP","TIE","READY","W","W",0.5,10,1,"weak: lifts TIE to W"),
 ("n","TD","TIE","READY","VSS","VSS",2,0.5,1,"holds TIE low once READY"),
 ("cw","CW1","X","VSS","5f","X route"),
 ("cw","CW2","GATE","VSS","40f","gate route"),
]
