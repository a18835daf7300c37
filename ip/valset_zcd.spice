* valset_zcd (stub, being written)
.subckt valset_zcd vxp vxn en en1 zcd bias vdda vss
.ends
