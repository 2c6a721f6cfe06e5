* fgtrim with fgcell cut down to the devices on fg and a third gate on fg inside it
.SUBCKT fgcell
+ vdd vss vx vd vtun vcg vs fg vb1 vb2 

xmfg
+ vd fg vs vdd 
+ sg13_hv_pmos
+ w='0.5u' l='2u' ng='1' m='1' 

xmtun
+ vtun fg vtun vtun 
+ sg13_hv_pmos
+ w='0.5u' l='0.6u' ng='1' m='1' 

xccg
+ fg vcg 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xmleak
+ vd fg vs vdd 
+ sg13_hv_pmos
+ w='0.5u' l='2u' ng='1' m='1' 

.ENDS

.SUBCKT programmer
+ vdd vss vcg vtarg prog start vs vb1 iref 

xm3
+ vs oo vdd vdd 
+ sg13_hv_pmos
+ w='6u' l='1u' ng='6' m='1' 

.ENDS

.SUBCKT fgtrim
+ vdd vss vx vd vtun vtarg vcg iref prog start 

xcell
+ vdd vss vx vd vtun vcg vs fg vb1 iref 
+ fgcell

xprog
+ vdd vss vcg vtarg prog start vs vb1 iref 
+ programmer

.ENDS
