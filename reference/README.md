# Reference documents

| Title | File | SHA-256 |
|---|---|---|
| Technology parameters, 0.13 µm process (2011), teaching sheet | `technology-parameters-0.13um-cmos.txt` | `8ab481bbfe575fdf4d3406e7c0e0bd788ffdc44913ebbdb3c3cac4a09c269738` |
| Digital Integrated Circuits, A Design Perspective: formula card | `digital-integrated-circuits-formula-card.txt` | `856a28329674dfdc162595af6d705e90edc6049932b5858402b2429bea97ebc7` |

Both files are exact copies, made by command from the originals the project was started from; they are never edited or retyped.
imtau reads its teaching values from the teaching sheet copy (`src/sheet/teaching.cc`), and a test checks each digest above.
