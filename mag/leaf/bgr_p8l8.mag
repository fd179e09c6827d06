magic
tech sky130A
magscale 1 2
timestamp 1797397355
<< nwell >>
rect 0 0 1992 1968
<< pmoslvt >>
rect 196 148 1796 1748
<< pdiff >>
rect 138 1736 196 1748
rect 138 160 150 1736
rect 184 160 196 1736
rect 138 148 196 160
rect 1796 1736 1854 1748
rect 1796 160 1808 1736
rect 1842 160 1854 1736
rect 1796 148 1854 160
<< pdiffc >>
rect 150 160 184 1736
rect 1808 160 1842 1736
<< nsubdiff >>
rect 36 1898 132 1932
rect 1860 1898 1956 1932
rect 36 1835 70 1898
rect 1922 1835 1956 1898
rect 36 70 70 133
rect 1922 70 1956 133
rect 36 36 132 70
rect 1860 36 1956 70
<< nsubdiffcont >>
rect 132 1898 1860 1932
rect 36 133 70 1835
rect 1922 133 1956 1835
rect 132 36 1860 70
<< poly >>
rect 196 1829 1796 1845
rect 196 1795 212 1829
rect 1780 1795 1796 1829
rect 196 1748 1796 1795
rect 196 122 1796 148
<< polycont >>
rect 212 1795 1780 1829
<< locali >>
rect 36 1898 132 1932
rect 1860 1898 1956 1932
rect 36 1835 70 1898
rect 1922 1835 1956 1898
rect 196 1795 212 1829
rect 1780 1795 1796 1829
rect 150 1736 184 1752
rect 150 144 184 160
rect 1808 1736 1842 1752
rect 1808 144 1842 160
rect 36 36 70 133
rect 1922 36 1956 133
<< viali >>
rect 212 1795 1780 1829
rect 150 160 184 1736
rect 1808 160 1842 1736
rect 70 36 132 70
rect 132 36 1860 70
rect 1860 36 1922 70
<< metal1 >>
rect 200 1829 1792 1835
rect 200 1795 212 1829
rect 1780 1795 1792 1829
rect 200 1789 1792 1795
rect 144 1736 190 1748
rect 144 160 150 1736
rect 184 160 190 1736
rect 144 148 190 160
rect 1802 1736 1848 1748
rect 1802 160 1808 1736
rect 1842 160 1848 1736
rect 1802 148 1848 160
rect 58 70 1934 76
rect 58 36 70 70
rect 1922 36 1934 70
rect 58 30 1934 36
<< labels >>
rlabel metal1 153 934 181 962 0 S
port 1 nsew signal bidirectional
rlabel metal1 1811 934 1839 962 0 D
port 2 nsew signal bidirectional
rlabel metal1 982 1798 1010 1826 0 G
port 3 nsew signal bidirectional
rlabel metal1 982 39 1010 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_p8l8.tcl
<< end >>
