// ---------------------------------------------------------------------------
// test_cli.cpp  options, kit paths, the simulation copy and release
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cli/commands.h"
#include "cli/commands_bench.h"
#include "ibis/loads.h"
#include "ibis/model.h"
#include "ibis/reader.h"
#include "support.h"

namespace cli = gadrive::cli;
namespace fs  = std::filesystem;

using gadrive::test::contains;
using gadrive::test::EnvironmentGuard;
using gadrive::test::error_of;
using gadrive::test::file_text;
using gadrive::test::fresh_folder;
using gadrive::test::starts_with;

namespace {

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

std::string source_path(const std::string& below) {
  return std::string(GADRIVE_SOURCE_DIR) + "/" + below;
}

}  // namespace

// ---------------------------------------------------------------------------
// Arguments
// ---------------------------------------------------------------------------

TEST(Cli, ArgumentsSplitOptionsAndWords) {
  cli::Arguments arguments({"netlist", "--build", "out", "extra", "--jobs", "3"});
  EXPECT_EQ(arguments.positional(), (std::vector<std::string>{"netlist", "extra"}));
  EXPECT_TRUE(arguments.has("build"));
  EXPECT_EQ(arguments.option("build", "build"), "out");
  EXPECT_EQ(arguments.option("kit", "sky130A"), "sky130A");
  EXPECT_EQ(cli::jobs_of(arguments), 3);
}

TEST(Cli, OptionWithoutValueFails) {
  const std::string last = error_of([] { cli::Arguments({"netlist", "--jobs"}); });
  EXPECT_TRUE(contains(last, "--jobs")) << last;
  const std::string followed = error_of([] { cli::Arguments({"--build", "--jobs", "2"}); });
  EXPECT_TRUE(contains(followed, "--build")) << followed;
}

TEST(Cli, AllowRejectsUnknownOption) {
  cli::Arguments arguments({"netlist", "--build", "out", "--colour", "red"});
  EXPECT_NO_THROW(arguments.allow({"build", "colour"}));
  const std::string message = error_of([&] { arguments.allow({"build", "kit"}); });
  EXPECT_TRUE(contains(message, "--colour")) << message;
}

TEST(Cli, JobsBelowOneFail) {
  EXPECT_THROW(cli::jobs_of(cli::Arguments({"--jobs", "0"})), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Kit paths
// ---------------------------------------------------------------------------

TEST(Cli, KitPathNeedsPdkRoot) {
  {
    EnvironmentGuard unset("PDK_ROOT", nullptr);
    const std::string message = error_of([] { cli::kit_path("sky130A"); });
    EXPECT_TRUE(contains(message, "PDK_ROOT")) << message;
  }
  {
    EnvironmentGuard empty("PDK_ROOT", "");
    EXPECT_THROW(cli::kit_path("sky130A"), std::runtime_error);
  }
  EnvironmentGuard set("PDK_ROOT", "/pdk");
  EXPECT_EQ(cli::kit_path("sky130A/libs.tech"), "/pdk/sky130A/libs.tech");
}

TEST(Cli, PathsOfWrongKitDoNotExist) {
  const cli::Paths paths = cli::paths_of(cli::Arguments({"--kit", "nokit", "--build", "out"}));
  EXPECT_EQ(paths.build, "out");
  EXPECT_TRUE(contains(paths.kit_spice, "/nokit/")) << paths.kit_spice;
  EXPECT_TRUE(contains(paths.models_library, "/nokit/")) << paths.models_library;
  EXPECT_FALSE(fs::exists(paths.kit_spice)) << paths.kit_spice;
  EXPECT_FALSE(fs::exists(paths.models_library)) << paths.models_library;
  EXPECT_EQ(paths.mode_file, "out/trace/modes/gpiov2_dm6_fast.json");
}

// ---------------------------------------------------------------------------
// Simulation copy
// ---------------------------------------------------------------------------

TEST(Cli, SimulationCopyOfMissingNetlistNamesIt) {
  const cli::Paths paths = cli::paths_of(cli::Arguments({"--kit", "nokit"}));
  const std::string message = error_of([&] {
    cli::simulation_copy(paths, paths.kit_spice, "sky130_fd_io__top_gpiov2");
  });
  EXPECT_TRUE(starts_with(message, paths.kit_spice + ": ")) << message;
}

TEST(Cli, SimulationCopyWithMissingModelsNamesThem) {
  const cli::Paths paths = cli::paths_of(cli::Arguments({"--kit", "nokit"}));
  const std::string message = error_of([&] {
    cli::simulation_copy(paths, source_path("tests/cases/netlist/two_level.spice"), "demo_top");
  });
  EXPECT_TRUE(starts_with(message, paths.models_library + ": ")) << message;
}

TEST(Cli, SimulationCopyWithoutWidthsNamesThem) {
  cli::Paths paths;
  paths.build          = fresh_folder("cli", "widths");
  paths.models_library = cli::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
  const std::string netlist = source_path("tests/cases/netlist/two_level.spice");
  const std::string widths  = cli::widths_path(paths);

  const std::string message = error_of([&] { cli::simulation_copy(paths, netlist, "demo_top"); });
  EXPECT_TRUE(starts_with(message, widths + ": ")) << message;

  // an empty fix list is enough to go on
  fs::create_directories(fs::path(widths).parent_path());
  std::ofstream(widths) << "[]\n";
  const cli::SimulationCopy copy = cli::simulation_copy(paths, netlist, "demo_top");
  EXPECT_FALSE(copy.text.empty());
  EXPECT_TRUE(copy.width_fixes.empty());
  EXPECT_EQ(copy.ports.front(), "PAD");
}

// ---------------------------------------------------------------------------
// Characterise options
// ---------------------------------------------------------------------------

TEST(Cli, OnlyTablesNeedsACornerAndNoOtherWord) {
  const std::string build = fresh_folder("cli", "only");
  EXPECT_TRUE(contains(error_of([&] {
    cli::run_characterise(cli::Arguments({"--build", build, "--corner", "tt", "--only", "edges"}));
  }), "--only takes 'tables'"));
  EXPECT_TRUE(contains(error_of([&] {
    cli::run_characterise(cli::Arguments({"--build", build, "--only", "tables"}));
  }), "--only tables needs --corner"));
  // with both given, the next thing missing is the tracer's mode file
  EXPECT_TRUE(contains(error_of([&] {
    cli::run_characterise(cli::Arguments({"--build", build, "--corner", "tt", "--only", "tables"}));
  }), "missing; run gadrive trace first"));
}

// ---------------------------------------------------------------------------
// Merge step
// ---------------------------------------------------------------------------

TEST(Cli, MergeNeedsTheTracersGroupsAndTakesOnlyItsOptions) {
  const std::string build = fresh_folder("cli", "merge");
  EXPECT_TRUE(contains(error_of([&] {
    cli::run_merge(cli::Arguments({"--build", build, "--corner", "tt"}));
  }), "modes.json: missing; run gadrive trace first"));
  EXPECT_TRUE(contains(error_of([&] {
    cli::run_merge(cli::Arguments({"--build", build, "--mode", "x.json"}));
  }), "--mode"));
}

// A missing, garbled or tableless characterised group fails with its name
// before any deck is set up; the typical corner has no search.
TEST(Cli, TemperaturesNeedTheGroupsCharacterisation) {
  const std::string build = fresh_folder("cli", "temperatures");
  auto run = [&](std::vector<std::string> words) {
    words.insert(words.begin(), {"--build", build});
    return error_of([&] { cli::run_temperatures(cli::Arguments(words)); });
  };
  std::string error = run({"--corner", "ss", "--groups", "gpiov2_dm6_fast"});
  EXPECT_TRUE(contains(error, "char/ss/gpiov2_dm6_fast.json: gpiov2_dm6_fast is not "
                              "characterised at ss")) << error;
  error = run({"--corner", "ff", "--groups", "all"});
  EXPECT_TRUE(contains(error, "no group is characterised at ff")) << error;

  fs::create_directories(build + "/char/ss");
  std::ofstream(build + "/char/ss/gpiov2_dm6_fast.json") << "{\"tables\": {\"pulldown\": ";
  error = run({"--corner", "ss", "--groups", "all"});
  EXPECT_TRUE(contains(error, "char/ss/gpiov2_dm6_fast.json: [json.exception.parse_error"))
      << error;
  std::ofstream(build + "/char/ss/gpiov2_dm6_fast.json")
      << "{\"tables\": {\"pulldown\": {\"typ\": []}}}";
  error = run({"--corner", "ss", "--groups", "gpiov2_dm6_fast"});
  EXPECT_TRUE(contains(error, "char/ss/gpiov2_dm6_fast.json: [json.exception.out_of_range"))
      << error;
  std::ofstream(build + "/char/ss/gpiov2_dm6_fast.json")
      << "{\"tables\": {\"pulldown\": {\"typ\": []}, \"pullup\": []}}";
  error = run({"--corner", "ss", "--groups", "gpiov2_dm6_fast"});
  EXPECT_TRUE(contains(error, "the pullup table is not a table")) << error;

  EXPECT_TRUE(contains(run({"--corner", "nokit"}), "nokit")) << run({"--corner", "nokit"});
  EXPECT_TRUE(contains(run({"--search", "maybe"}), "--search takes yes or no"));
}

// ---------------------------------------------------------------------------
// Edges over temperature
// ---------------------------------------------------------------------------

TEST(Cli, TemperatureEdgesTakeOnlySsFfOrAllAndNeedTheTracersMode) {
  const std::string build = fresh_folder("cli", "temperature_edges");
  for (const char* corner : {"tt", "", "hot"})
    EXPECT_TRUE(contains(error_of([&] {
      cli::run_temperature_edges(cli::Arguments({"--build", build, "--corner", corner}));
    }), "--corner takes ss, ff or all")) << corner;
  EXPECT_TRUE(contains(error_of([&] {
    cli::run_temperature_edges(cli::Arguments({"--build", build, "--corner", "ss"}));
  }), "gpiov2_dm6_fast.json: missing; run gadrive trace first"));
  EXPECT_TRUE(contains(error_of([&] {
    cli::run_temperature_edges(cli::Arguments({"--build", build, "--mode", "x.json"}));
  }), "unknown option --mode"));
}


// ---------------------------------------------------------------------------
// Release
// ---------------------------------------------------------------------------

namespace {

const std::vector<std::string> release_corners = {"tt", "ss", "ff"};

std::vector<std::string> held_out_loads() {
  std::vector<std::string> names;
  for (const auto& load : gadrive::ibis::read_loads(source_path("decks/loads_io_strong.txt")))
    names.push_back(load.name);
  return names;
}

// 0.5, 0.8 a place in the load list, one to nine hundredths that differ
// from the neighbours', and 0.1 (tt), 0.2 (ss) or 0.3 (ff): from 1 to 10 with
// three figures for every place of ten loads
double single_stage_figure(size_t place, size_t corner) {
  return 0.5 + 0.8 * static_cast<double>(place + 1) +
         0.01 * static_cast<double>((place + 1) % 9 + 1) + 0.1 * static_cast<double>(corner + 1);
}

// the single_stage_held_out entry of gadrive edges, loads listed backwards
std::string single_stage_figures(size_t corner = 0) {
  const auto loads  = held_out_loads();
  std::string entry = "{\"worst_ratio\": 9.9, \"crossings\": 30, \"missing\": 0, \"by_load\": {";
  for (size_t place = loads.size(); place-- > 0;)
    entry += "\"" + loads[place] + "\": " + std::to_string(single_stage_figure(place, corner)) +
             (place > 0 ? ", " : "");
  return entry + "}}";
}

// release.ibs with DC playback and edges passed at every corner but failed
std::string release_build(const std::string& name, const std::string& failed) {
  const std::string build = fresh_folder("cli", name);
  fs::create_directories(build + "/ibis");
  fs::copy_file(source_path("tests/cases/ibis/release.ibs"), build + "/ibis/gpiov2.ibs");
  for (size_t corner = 0; corner < release_corners.size(); ++corner) {
    const std::string& folder = release_corners[corner];
    const char*        passed = folder == failed ? "false" : "true";
    fs::create_directories(build + "/playback/" + folder);
    fs::create_directories(build + "/edges/" + folder);
    std::ofstream(build + "/playback/" + folder + "/stage_top.json")
        << "{\"passed\": " << passed << "}\n";
    std::ofstream(build + "/edges/" + folder + "/stage_top.json")
        << "{\"passed\": true, \"single_stage_held_out\": " << single_stage_figures(corner)
        << "}\n";
  }
  return build;
}

gadrive::ibis::File release_of(const std::string& build) {
  EXPECT_EQ(cli::run_release(cli::Arguments({"--build", build})), 0);
  return gadrive::ibis::read_ibis(build + "/release/gpiov2.ibs");
}

}  // namespace

TEST(Cli, ReleaseWritesAFailedCornerOfTheVtTablesAsNA) {
  EnvironmentGuard root("PDK_ROOT", "/pdk");
  const std::string build = fresh_folder("cli", "release");
  fs::create_directories(build + "/ibis");
  fs::copy_file(source_path("tests/cases/ibis/waveforms.ibs"), build + "/ibis/gpiov2.ibs");

  // DC playback passed at tt and ff and failed at ss; the edges of the top
  // model, which its scheduled models follow, passed at every corner
  for (const char* corner : {"tt", "ss", "ff"}) {
    fs::create_directories(build + "/playback/" + corner);
    fs::create_directories(build + "/edges/" + corner);
    std::ofstream(build + "/playback/" + corner + "/stage_top.json")
        << "{\"passed\": " << (std::string(corner) == "ss" ? "false" : "true") << "}\n";
    std::ofstream(build + "/edges/" + corner + "/stage_top.json")
        << "{\"passed\": true, \"single_stage_held_out\": " << single_stage_figures() << "}\n";
  }
  ASSERT_EQ(cli::run_release(cli::Arguments({"--build", build})), 0);

  const gadrive::ibis::File released = gadrive::ibis::read_ibis(build + "/release/gpiov2.ibs");
  const gadrive::ibis::Model* top    = released.find_model("stage_top");
  ASSERT_NE(top, nullptr);
  ASSERT_EQ(top->rising.size(), 1u);
  ASSERT_EQ(top->falling.size(), 1u);
  for (const auto* waveform : {&top->rising[0], &top->falling[0]}) {
    EXPECT_TRUE(std::isnan(waveform->v_fixture[gadrive::ibis::min]));
    EXPECT_FALSE(std::isnan(waveform->v_fixture[gadrive::ibis::typ]));
    for (const auto& row : waveform->voltage) {
      EXPECT_TRUE(std::isnan(row[gadrive::ibis::min]));
      EXPECT_FALSE(std::isnan(row[gadrive::ibis::typ]));
    }
  }
  EXPECT_DOUBLE_EQ(top->rising[0].voltage[2][gadrive::ibis::max], 1.8);
  EXPECT_EQ(top->driver_schedule.size(), 2u);

  // the scheduled models go with their top model: written, ss as NA
  const gadrive::ibis::Model* stage = released.find_model("stage_one");
  ASSERT_NE(stage, nullptr);
  for (const auto& row : stage->pulldown.current) {
    EXPECT_TRUE(std::isnan(row[gadrive::ibis::min]));
    EXPECT_FALSE(std::isnan(row[gadrive::ibis::typ]));
  }
}

TEST(Cli, ReleaseLeavesOutAModelWhoseTypicalEdgesFailed) {
  EnvironmentGuard root("PDK_ROOT", "/pdk");
  const std::string build = fresh_folder("cli", "release_edges");
  fs::create_directories(build + "/ibis");
  fs::copy_file(source_path("tests/cases/ibis/waveforms.ibs"), build + "/ibis/gpiov2.ibs");
  for (const char* corner : {"tt", "ss", "ff"}) {
    fs::create_directories(build + "/playback/" + corner);
    fs::create_directories(build + "/edges/" + corner);
    std::ofstream(build + "/playback/" + corner + "/stage_top.json") << "{\"passed\": true}\n";
    std::ofstream(build + "/edges/" + corner + "/stage_top.json")
        << "{\"passed\": " << (std::string(corner) == "tt" ? "false" : "true") << "}\n";
  }
  EXPECT_TRUE(contains(error_of([&] { cli::run_release(cli::Arguments({"--build", build})); }),
                       "no model passed playback at the typical corner"));

  // a missing edges result is a failed corner, not a pass
  fs::remove(build + "/edges/tt/stage_top.json");
  EXPECT_TRUE(contains(error_of([&] { cli::run_release(cli::Arguments({"--build", build})); }),
                       "no model passed playback at the typical corner"));
}

TEST(Cli, ReleaseWritesALeftOutCornerAsNAInTheRangesAndThresholds) {
  EnvironmentGuard root("PDK_ROOT", "/pdk");
  using gadrive::ibis::max;
  using gadrive::ibis::min;
  using gadrive::ibis::typ;

  const gadrive::ibis::File released = release_of(release_build("release_ranges", "ss"));
  const gadrive::ibis::Model* top    = released.find_model("stage_top");
  ASSERT_NE(top, nullptr);
  for (const auto* triple : {&top->temperature_range, &top->voltage_range, &top->vinl, &top->vinh})
    EXPECT_TRUE(std::isnan((*triple)[min]));
  EXPECT_DOUBLE_EQ(top->temperature_range[typ], 25.0);
  EXPECT_DOUBLE_EQ(top->temperature_range[max], -40.0);
  EXPECT_DOUBLE_EQ(top->voltage_range[typ], 3.3);
  EXPECT_DOUBLE_EQ(top->voltage_range[max], 3.6);
  EXPECT_DOUBLE_EQ(top->vinl[typ], 1.3);
  EXPECT_DOUBLE_EQ(top->vinl[max], 1.4);
  EXPECT_DOUBLE_EQ(top->vinh[typ], 1.9);
  EXPECT_DOUBLE_EQ(top->vinh[max], 2.0);

  // a scheduled model follows its top model
  const gadrive::ibis::Model* stage = released.find_model("stage_two");
  ASSERT_NE(stage, nullptr);
  EXPECT_TRUE(std::isnan(stage->voltage_range[min]));
  EXPECT_TRUE(std::isnan(stage->temperature_range[min]));
  EXPECT_DOUBLE_EQ(stage->voltage_range[max], 3.6);
  EXPECT_DOUBLE_EQ(stage->temperature_range[typ], 25.0);

  // ff left out: max goes, min stays
  const gadrive::ibis::File fast = release_of(release_build("release_ranges_ff", "ff"));
  top = fast.find_model("stage_top");
  ASSERT_NE(top, nullptr);
  for (const auto* triple : {&top->temperature_range, &top->voltage_range, &top->vinl, &top->vinh})
    EXPECT_TRUE(std::isnan((*triple)[max]));
  EXPECT_DOUBLE_EQ(top->voltage_range[min], 3.0);
  EXPECT_DOUBLE_EQ(top->temperature_range[min], 125.0);
  EXPECT_DOUBLE_EQ(top->vinl[min], 1.2);
  EXPECT_DOUBLE_EQ(top->vinh[min], 1.8);
}

TEST(Cli, ReleaseNotesTheLeftOutCornersOnlyWhenOneIsLeftOut) {
  EnvironmentGuard root("PDK_ROOT", "/pdk");
  auto left_out_notes = [](const gadrive::ibis::File& file) {
    std::vector<std::string> found;
    for (const auto& note : file.notes)
      if (contains(note, "typical data")) found.push_back(note);
    return found;
  };

  EXPECT_TRUE(left_out_notes(release_of(release_build("release_notes_all", ""))).empty());

  const auto notes = left_out_notes(release_of(release_build("release_notes_ss", "ss")));
  ASSERT_EQ(notes.size(), 1u);
  EXPECT_TRUE(starts_with(notes[0], "stage_top, stage_one and stage_two leave out the ss corner "
                                    "(min column).")) << notes[0];
}

TEST(Cli, ReleaseListsTheSingleStageFiguresOfTheKeptColumnsInLoadOrder) {
  EnvironmentGuard root("PDK_ROOT", "/pdk");
  const std::string build            = release_build("release_single_stage", "ss");
  const gadrive::ibis::File released = release_of(build);
  const std::string first            = file_text(build + "/release/gpiov2.ibs");

  const auto& notes = released.notes;
  auto sentence = std::find_if(notes.begin(), notes.end(), [](const std::string& note) {
    return starts_with(note, "A simulator without [Driver Schedule] uses stage_top's own");
  });
  ASSERT_NE(sentence, notes.end());
  EXPECT_TRUE(contains(*sentence, "5% of the crossing's time from the OUT edge or 2 ps"));

  // the staged models' bounds, the class of falling edges into resistors at twice
  auto bounds = std::find_if(notes.begin(), notes.end(), [](const std::string& note) {
    return starts_with(note, "On the held-out loads the staged models met");
  });
  ASSERT_NE(bounds, notes.end());
  EXPECT_TRUE(contains(*bounds, "within 5% of each crossing's time from the OUT edge or 2 ps"))
      << *bounds;
  EXPECT_TRUE(contains(*bounds, "one resistor from PAD to a rail, where they met 10% or 4 ps"))
      << *bounds;

  // one row a load in list order, typ and max only
  const auto loads = held_out_loads();
  ASSERT_EQ(loads.size(), 10u);
  ASSERT_GE(static_cast<size_t>(notes.end() - sentence), loads.size() + 1);
  for (size_t place = 0; place < loads.size(); ++place) {
    char row[96];
    std::snprintf(row, sizeof row, "%s: typ %.2f, max %.2f", loads[place].c_str(),
                  single_stage_figure(place, 0), single_stage_figure(place, 2));
    EXPECT_EQ(*(sentence + 1 + static_cast<long>(place)), row);
  }

  // the same text on a second run
  ASSERT_EQ(cli::run_release(cli::Arguments({"--build", build})), 0);
  EXPECT_EQ(file_text(build + "/release/gpiov2.ibs"), first);
}

TEST(Cli, ReleaseFailsNamingTheEdgesFileWithoutSingleStageFigures) {
  EnvironmentGuard root("PDK_ROOT", "/pdk");
  const std::string build = release_build("release_figures", "ss");

  // a left-out corner needs no figures
  std::ofstream(build + "/edges/ss/stage_top.json") << "{\"passed\": true}\n";
  EXPECT_EQ(cli::run_release(cli::Arguments({"--build", build})), 0);

  const std::string fast = build + "/edges/ff/stage_top.json";
  std::ofstream(fast) << "{\"passed\": true, \"single_stage_held_out\": {\"worst_ratio\": 1}}\n";
  std::string message = error_of([&] { cli::run_release(cli::Arguments({"--build", build})); });
  EXPECT_TRUE(contains(message, fast)) << message;
  EXPECT_TRUE(contains(message, "single_stage_held_out")) << message;

  std::ofstream(fast) << "{\"passed\": true}\n";
  message = error_of([&] { cli::run_release(cli::Arguments({"--build", build})); });
  EXPECT_TRUE(contains(message, fast)) << message;

  // one load short
  std::ofstream(fast) << "{\"passed\": true, \"single_stage_held_out\": {\"by_load\": "
                         "{\"50ohm_to_half_vddio\": 1.5}}}\n";
  message = error_of([&] { cli::run_release(cli::Arguments({"--build", build})); });
  EXPECT_TRUE(contains(message, fast) && contains(message, held_out_loads()[1])) << message;
}

// ---------------------------------------------------------------------------
// Fixture of a segment's own waveforms
// ---------------------------------------------------------------------------

namespace {

// a 3 V segment of linear tables: 100 ohm down, 200 ohm up, typ column
gadrive::ibis::Model linear_segment() {
  gadrive::ibis::Model model;
  model.name     = "segment";
  model.pulldown = {{-3.0, 0.0, 6.0}, {{-0.03, NAN, NAN}, {0.0, NAN, NAN}, {0.06, NAN, NAN}}};
  model.pullup   = {{-3.0, 0.0, 6.0}, {{0.015, NAN, NAN}, {0.0, NAN, NAN}, {-0.03, NAN, NAN}}};
  return model;
}

// rows (pullup at 3 - low, pulldown at low) and (pullup at 3 - high,
// pulldown at high), their sine |ad - bc| / (|row 1| |row 2|)
double sine_by_hand(double low, double high) {
  double a = -(3.0 - low) / 200, b = low / 100, c = -(3.0 - high) / 200, d = high / 100;
  return std::fabs(a * d - b * c) / (std::hypot(a, b) * std::hypot(c, d));
}

}  // namespace

TEST(Cli, LeastRowSineIsTheSmallestOverTheTimesInEitherOrder) {
  // 0.5 V and 2.5 V: sine 0.8869 by hand; 1.4 V and 1.6 V: nearly parallel rows
  const double apart = sine_by_hand(0.5, 2.5), close = sine_by_hand(1.4, 1.6);
  EXPECT_NEAR(apart, 0.8869, 1e-4);
  EXPECT_LT(close, apart);
  auto model = linear_segment();
  EXPECT_NEAR(cli::least_row_sine(model, 0, 3.0, {0.5, 1.4}, {2.5, 1.6}), close, 1e-12);
  EXPECT_NEAR(cli::least_row_sine(model, 0, 3.0, {1.4, 0.5}, {1.6, 2.5}), close, 1e-12);
  EXPECT_NEAR(cli::least_row_sine(model, 0, 3.0, {0.5}, {2.5}), apart, 1e-12);
  // a zero row (both tables at zero current) counts as singular
  auto dead = model;
  for (auto* table : {&dead.pulldown, &dead.pullup})
    for (auto& row : table->current) row[0] = 0.0;
  EXPECT_EQ(cli::least_row_sine(dead, 0, 3.0, {0.5}, {2.5}), 0.0);
  EXPECT_THROW(cli::least_row_sine(model, 0, 3.0, {0.5}, {}), std::runtime_error);
}

TEST(Cli, FixtureIsTheFirstJustPastTheSineLimit) {
  const std::vector<double> fixtures = {50.0, 100.0, 200.0};
  auto sines = [](std::vector<double> values) {
    return [values](double r) { return values[r == 50.0 ? 0 : r == 100.0 ? 1 : 2]; };
  };
  EXPECT_EQ(cli::first_conditioned_fixture(fixtures, sines({0.0099, 0.0101, 0.5}), 0.01, "s"), 100.0);
  EXPECT_EQ(cli::first_conditioned_fixture(fixtures, sines({0.0101, 0.0099, 0.5}), 0.01, "s"), 50.0);
  EXPECT_TRUE(contains(error_of([&] {
    cli::first_conditioned_fixture(fixtures, sines({0.0099, 0.005, 0.01}), 0.01, "weak s1");
  }), "weak s1"));
  EXPECT_THROW(cli::first_conditioned_fixture(fixtures, sines({NAN, 0.5, 0.5}), 0.01, "s"),
               std::runtime_error);
}

// ---------------------------------------------------------------------------
// Help
// ---------------------------------------------------------------------------

TEST(Cli, HelpAfterACommandAsksForTheUsage) {
  EXPECT_TRUE(cli::Arguments({"--help"}).help());
  EXPECT_TRUE(cli::Arguments({"--build", "out", "--help"}).help());
  EXPECT_FALSE(cli::Arguments({"--build", "out"}).help());
}

// gadrive characterise --corner --help
TEST(Cli, HelpIsAnsweredBeforeAMalformedOption) {
  EXPECT_TRUE(error_of([] { cli::Arguments({"--corner", "--help"}); }).empty());
  EXPECT_TRUE(cli::Arguments({"--corner", "--help"}).help());
}

TEST(Cli, HelpPrintsTheUsageAndNothingElse) {
  std::ostringstream out;
  EXPECT_TRUE(cli::answer_help(cli::Arguments({"--jobs", "2", "--help"}), out));
  EXPECT_EQ(out.str(), cli::usage);
  EXPECT_TRUE(starts_with(out.str(), "usage: gadrive COMMAND [options]\n")) << out.str();

  std::ostringstream quiet;
  EXPECT_FALSE(cli::answer_help(cli::Arguments({"--jobs", "2"}), quiet));
  EXPECT_TRUE(quiet.str().empty());
}

// ---------------------------------------------------------------------------
// edges verdict
// ---------------------------------------------------------------------------
namespace {

nlohmann::json edges_result(double held_out, double resistor_fall, size_t missing = 0) {
  auto figure = [](double ratio, size_t missing_count) {
    return nlohmann::json{{"worst_ratio", ratio}, {"crossings", 12}, {"missing", missing_count}};
  };
  return {{"self", figure(0.5, 0)}, {"held_out", figure(held_out, 0)},
          {"held_out_resistor_fall", figure(resistor_fall, missing)},
          {"single_stage_self", figure(0.3, 0)}, {"end", {{"worst_ratio", 0.2}}}};
}

}  // namespace

TEST(EdgesPassed, ResistorFallsAreHeldToTwiceTheBoundAndTheRestToIt) {
  EXPECT_TRUE(cli::edges_passed(edges_result(1.0, 2.0)));
  EXPECT_FALSE(cli::edges_passed(edges_result(1.0001, 1.2)));
  EXPECT_FALSE(cli::edges_passed(edges_result(0.9, 2.0001)));
  // the two figures in either order: the wider limit is the falls' alone
  EXPECT_FALSE(cli::edges_passed(edges_result(1.5, 0.5)));
  EXPECT_TRUE(cli::edges_passed(edges_result(0.5, 1.5)));
  EXPECT_FALSE(cli::edges_passed(edges_result(0.5, 1.5, 1)));
  EXPECT_FALSE(cli::edges_passed(edges_result(0.5, NAN)));
  auto end = edges_result(0.5, 0.5);
  end["end"]["worst_ratio"] = 1.0001;
  EXPECT_FALSE(cli::edges_passed(end));
}

TEST(EdgesPassed, MissingOrGarbledFigureFails) {
  auto result = edges_result(0.5, 0.5);
  result.erase("held_out_resistor_fall");
  EXPECT_ANY_THROW(cli::edges_passed(result));
  result = edges_result(0.5, 0.5);
  result["held_out"]["worst_ratio"] = "0.5";
  EXPECT_ANY_THROW(cli::edges_passed(result));
}

