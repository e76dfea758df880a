# Detector tracking at the process corners

Against the set value at the corner's own supply, the detector bench stays within ±1.2% from -40 to 125 C at tt. The slow corner gives -2.3% at 125 C and the fast corner +2.0% at -40 C, because the process shifts how far the crest current reaches into moderate inversion. This is not fixed in the first cut. Lower follower and replica currents, or wider devices of the same finger width, would move both nearer to weak inversion.
