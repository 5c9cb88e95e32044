s/coil l=100p/coil l=200p/
