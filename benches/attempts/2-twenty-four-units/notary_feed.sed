s/coil l=1n/coil l=500p/
s/coil l=100p/coil l=170p/
