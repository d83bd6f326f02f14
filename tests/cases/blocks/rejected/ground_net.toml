# expect: net "gnd" is the global ground in ngspice
# A local net that ngspice would tie to node 0
name = "ground_net"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G gnd VSS nfet_01v8 w=1 l=0.5", "M2 S G gnd VSS nfet_01v8 w=1 l=0.5"]
