* One net, N, with its capacitance written in every suffix form.
* Worked by hand, in fF:
*   C0 0.25f      = 0.25
*   C1 0.0005p    = 0.0005e-12 F = 0.5e-15 F  = 0.50
*   C2 1.5e-16    = 0.15e-15 F                = 0.15
*   C3 0.1fF      = 0.10
*   C4 200a       = 200e-18 F = 0.2e-15 F     = 0.20
*   C5 0.3E-3P    = 0.3e-3 * 1e-12 F = 0.3e-15 F = 0.30 (upper case)
*   N total       = 0.25 + 0.50 + 0.15 + 0.10 + 0.20 + 0.30 = 1.50 fF
* M is the same 1.50 fF written once, as 1.5e-15.
.subckt suffixes N M VSS
C0 N VSS 0.25f
C1 N VSS 0.0005p
C2 VSS N 1.5e-16
C3 N VSS 0.1fF
C4 N VSS 200a
C5 N VSS 0.3E-3P
C6 M VSS 1.5e-15
.ends
