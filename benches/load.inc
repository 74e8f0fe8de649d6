* The load switch's gate current at VOUT: iload while VOUT is above 0.1 V, falling to zero at VSS
* (an ideal sink would hold VOUT, and through the body diodes every pump node, below VSS in sleep).
BIL vout 0 I={iload}*min(1,max(0,v(vout))/0.1)
