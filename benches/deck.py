#!/usr/bin/env python3
# ==============================================================================
# deck.py  Bench deck on the drawn core with merged fingers
# ==============================================================================
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import decks  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="deck in benches/, its title line kept as the run's title")
    parser.add_argument("post", nargs="?", help="post script in benches/, run in the run folder")
    args = parser.parse_args()

    try:
        folder, header, cells = decks.environment()
        decks.nominal_only(header)
        title = (decks.ROOT / "benches" / args.deck).read_text().splitlines()[0]
        deck = decks.write(folder, "run", title, header, decks.merge_fingers(cells),
                           decks.body(args.deck, cells))
        decks.run_all([deck])
    except (decks.BenchError, OSError, IndexError) as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1

    if args.post:
        post = decks.ROOT / "benches" / args.post
        done = subprocess.run([sys.executable, str(post)], env=dict(os.environ))
        return done.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
