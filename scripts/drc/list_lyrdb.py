#!/usr/bin/env python3
"""List the violations of a KLayout .lyrdb report: rule and location, one a line."""
import re, sys
text = open(sys.argv[1]).read()
for m in re.finditer(r"<item>.*?<category>'?([^<']+)'?</category>.*?<values>(.*?)</values>", text, re.S):
    print(m.group(1), re.sub(r"<[^>]+>|\s+", " ", m.group(2)).strip()[:160])
