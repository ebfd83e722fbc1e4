import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402
from model.loop import Loop  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="phase noise by source from the loop and profiles that a model bench run wrote")
    parser.add_argument("case", help="model_xcheck_CORNER.json from the model bench's run folder")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        case = json.loads(Path(args.case).read_text())
        loop = Loop(**case["loop"])
        profiles = noise.profiles_from_json(case["profiles"])
        title = f"output phase noise at 7.98 GHz, {case['corner']}, reference ideal"
    except (OSError, ValueError, KeyError, TypeError, noise.NoiseError) as error:
        print(f"phase noise plot: {args.case}: {error}", file=sys.stderr)
        return 1
    jitter = noise.plot(profiles, loop, args.png, title=title)
    print(f"{case['generated']}: rj {jitter.total_ps:.3f} ps rms into {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
