* ----------------------------------------------------------------------------
* line.spice    Shorted quarter-wave resonator line, 12-section model
* ----------------------------------------------------------------------------
* Ideal R, L and C are the electromagnetic model of the coplanar line, which is
* drawn outside the IP's block, so they are no circuit element of the IP.
* Tap k lies at k/12 of the length from the short (tap 0), with half
* sections at both ends. The shunt capacitance follows the corner parameter
* line_scale, which must be defined by the including deck. SHORT is the
* short's node, the differential mode's virtual ground, which feeds the
* core's DC current.

* The bare quarter wave sits well above 7.5 GHz so that the loaded line is
* about 42 degrees long at 7.5 GHz. A longer line leaves too little of the
* resonance for the core, varactor and bank at the open end.

* Per conductor
*   Z0            35 ohm
*   quarter wave  16 GHz unloaded, so td = 15.625 ps
*   L total       Z0 td    = 546.9 pH, 45.57 pH a section
*   C total       td / Z0  = 446.4 fF, 37.20 fF a section
*   R             omega L / Q at 7.5 GHz and Q = 10, 0.2147 ohm a section

.subckt line TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12
+            TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 VSS SHORT
.param lsec = 45.57p
.param rsec = 0.2147
.param csec = {37.20f * line_scale}

* short
CP0  SHORT VSS   {csec / 2}
CN0  SHORT VSS   {csec / 2}

* positive conductor
RP1  SHORT MP1   {rsec}
LP1  MP1   TP1   {lsec}
RP2  TP1   MP2   {rsec}
LP2  MP2   TP2   {lsec}
RP3  TP2   MP3   {rsec}
LP3  MP3   TP3   {lsec}
RP4  TP3   MP4   {rsec}
LP4  MP4   TP4   {lsec}
RP5  TP4   MP5   {rsec}
LP5  MP5   TP5   {lsec}
RP6  TP5   MP6   {rsec}
LP6  MP6   TP6   {lsec}
RP7  TP6   MP7   {rsec}
LP7  MP7   TP7   {lsec}
RP8  TP7   MP8   {rsec}
LP8  MP8   TP8   {lsec}
RP9  TP8   MP9   {rsec}
LP9  MP9   TP9   {lsec}
RP10 TP9   MP10  {rsec}
LP10 MP10  TP10  {lsec}
RP11 TP10  MP11  {rsec}
LP11 MP11  TP11  {lsec}
RP12 TP11  MP12  {rsec}
LP12 MP12  TP12  {lsec}
CP1  TP1   VSS   {csec}
CP2  TP2   VSS   {csec}
CP3  TP3   VSS   {csec}
CP4  TP4   VSS   {csec}
CP5  TP5   VSS   {csec}
CP6  TP6   VSS   {csec}
CP7  TP7   VSS   {csec}
CP8  TP8   VSS   {csec}
CP9  TP9   VSS   {csec}
CP10 TP10  VSS   {csec}
CP11 TP11  VSS   {csec}
CP12 TP12  VSS   {csec / 2}

* negative conductor
RN1  SHORT MN1   {rsec}
LN1  MN1   TN1   {lsec}
RN2  TN1   MN2   {rsec}
LN2  MN2   TN2   {lsec}
RN3  TN2   MN3   {rsec}
LN3  MN3   TN3   {lsec}
RN4  TN3   MN4   {rsec}
LN4  MN4   TN4   {lsec}
RN5  TN4   MN5   {rsec}
LN5  MN5   TN5   {lsec}
RN6  TN5   MN6   {rsec}
LN6  MN6   TN6   {lsec}
RN7  TN6   MN7   {rsec}
LN7  MN7   TN7   {lsec}
RN8  TN7   MN8   {rsec}
LN8  MN8   TN8   {lsec}
RN9  TN8   MN9   {rsec}
LN9  MN9   TN9   {lsec}
RN10 TN9   MN10  {rsec}
LN10 MN10  TN10  {lsec}
RN11 TN10  MN11  {rsec}
LN11 MN11  TN11  {lsec}
RN12 TN11  MN12  {rsec}
LN12 MN12  TN12  {lsec}
CN1  TN1   VSS   {csec}
CN2  TN2   VSS   {csec}
CN3  TN3   VSS   {csec}
CN4  TN4   VSS   {csec}
CN5  TN5   VSS   {csec}
CN6  TN6   VSS   {csec}
CN7  TN7   VSS   {csec}
CN8  TN8   VSS   {csec}
CN9  TN9   VSS   {csec}
CN10 TN10  VSS   {csec}
CN11 TN11  VSS   {csec}
CN12 TN12  VSS   {csec / 2}
.ends line
