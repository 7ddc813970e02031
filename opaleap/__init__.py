"""opaleap: switched-capacitor leapfrog low-pass, product code."""
