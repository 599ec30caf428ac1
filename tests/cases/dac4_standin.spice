* dac4 stand-in of steered ideal currents, for the bench arithmetic tests
* Cell u<k> carries 5 uA + k x 10 nA, except u8 at 5.2 uA, and the spare 4.7 uA. Each goes to IOUTP
* while its input is above half the supply and to IOUTN otherwise. IREF sits 0.5 V below VDD at 5 uA.
.subckt dac4 VDD VDDD VSS IREF IOUTP IOUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TSP
RREF VDD IREF 100k
BP0 VDD IOUTP I=5.00u*(V(T0,VSS)>0.9)
BN0 VDD IOUTN I=5.00u*(V(T0,VSS)<=0.9)
BP1 VDD IOUTP I=5.01u*(V(T1,VSS)>0.9)
BN1 VDD IOUTN I=5.01u*(V(T1,VSS)<=0.9)
BP2 VDD IOUTP I=5.02u*(V(T2,VSS)>0.9)
BN2 VDD IOUTN I=5.02u*(V(T2,VSS)<=0.9)
BP3 VDD IOUTP I=5.03u*(V(T3,VSS)>0.9)
BN3 VDD IOUTN I=5.03u*(V(T3,VSS)<=0.9)
BP4 VDD IOUTP I=5.04u*(V(T4,VSS)>0.9)
BN4 VDD IOUTN I=5.04u*(V(T4,VSS)<=0.9)
BP5 VDD IOUTP I=5.05u*(V(T5,VSS)>0.9)
BN5 VDD IOUTN I=5.05u*(V(T5,VSS)<=0.9)
BP6 VDD IOUTP I=5.06u*(V(T6,VSS)>0.9)
BN6 VDD IOUTN I=5.06u*(V(T6,VSS)<=0.9)
BP7 VDD IOUTP I=5.07u*(V(T7,VSS)>0.9)
BN7 VDD IOUTN I=5.07u*(V(T7,VSS)<=0.9)
BP8 VDD IOUTP I=5.20u*(V(T8,VSS)>0.9)
BN8 VDD IOUTN I=5.20u*(V(T8,VSS)<=0.9)
BP9 VDD IOUTP I=5.09u*(V(T9,VSS)>0.9)
BN9 VDD IOUTN I=5.09u*(V(T9,VSS)<=0.9)
BP10 VDD IOUTP I=5.10u*(V(T10,VSS)>0.9)
BN10 VDD IOUTN I=5.10u*(V(T10,VSS)<=0.9)
BP11 VDD IOUTP I=5.11u*(V(T11,VSS)>0.9)
BN11 VDD IOUTN I=5.11u*(V(T11,VSS)<=0.9)
BP12 VDD IOUTP I=5.12u*(V(T12,VSS)>0.9)
BN12 VDD IOUTN I=5.12u*(V(T12,VSS)<=0.9)
BP13 VDD IOUTP I=5.13u*(V(T13,VSS)>0.9)
BN13 VDD IOUTN I=5.13u*(V(T13,VSS)<=0.9)
BP14 VDD IOUTP I=5.14u*(V(T14,VSS)>0.9)
BN14 VDD IOUTN I=5.14u*(V(T14,VSS)<=0.9)
BPS VDD IOUTP I=4.70u*(V(TSP,VSS)>0.9)
BNS VDD IOUTN I=4.70u*(V(TSP,VSS)<=0.9)
.ends
