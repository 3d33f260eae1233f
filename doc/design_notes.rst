Design notes
============

Each design failure met while building cavpeak-rx, with its cause and its fix.
