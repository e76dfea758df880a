# Peak detector replica runs at a higher current density than the followers

The followers conduct only near the crests of the tank swing, so at their mean current they need more gate-source voltage than a DC-fed device, and the peak node sits below a DC replica. The replica must therefore run at a higher current density than the followers' mean to need the same extra voltage. With the replicas at one eighth of the followers' mean density, the detector bench at tt (27 C, 0.4 V a side) gave peak - reference = -145 mV, which would settle the amplitude loop far above the set value.

A replica wider than the followers (5 um against 4 um) moved the result by 13 mV instead of the expected 6 mV, because the two widths fall in different model bins. The replicas now use the followers' exact geometry, and the density ratio is set by the sink currents.

At eight times the followers' mean density the detector bench at tt gave -0.4, -1.4 and -3.4% at -40, 27 and 125 C, because the crest current reaches moderate inversion. Seven times (3.5 uA against 1 uA shared by both followers) gives +1.2, +0.4 and -1.2%.

The differential detector keeps identical geometry for every follower, trough diode and replica (16 um in 4 um fingers, L = 0.5 um), so the density ratios are still set by the sink currents. The reference replica runs at four times a crest follower's mean density and the trough replica at six times a trough diode's, chosen for a flat temperature characteristic (see the corner-tracking note).
