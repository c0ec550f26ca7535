import apart
import parts


def draw(layout):
    top = apart.draw(layout)
    parts.well(top, 4.0, apart.SECOND)
    return top


if __name__ == "__main__":
    parts.main(draw)
