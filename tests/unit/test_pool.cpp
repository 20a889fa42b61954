// ---------------------------------------------------------------------------
// test_pool.cpp  worker groups, batches, failures and costs
// ---------------------------------------------------------------------------
#include <signal.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <thread>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "spice/pool.h"
#include "spice/session.h"
#include "support.h"

namespace spice = gadrive::spice;
namespace fs    = std::filesystem;
using json      = nlohmann::json;

using gadrive::test::contains;
using gadrive::test::error_of;
using gadrive::test::file_text;
using gadrive::test::fresh_folder;

namespace {

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

using Batch = std::vector<std::pair<size_t, json>>;

std::string case_text(const std::string& name) {
  return file_text(std::string(GADRIVE_SOURCE_DIR) + "/tests/cases/session/" + name);
}

// steady clock reading, comparable between forked workers
long long now_nanoseconds() {
  return std::chrono::duration_cast<std::chrono::nanoseconds>(
             std::chrono::steady_clock::now().time_since_epoch())
      .count();
}

// A group whose handler answers with the group's name, the worker's run
// folder, the request's index and when the handler ran.
size_t add_echo_group(spice::Pool& pool, const std::string& name, const std::string& run_folder,
                      int workers, int sleep_milliseconds) {
  return pool.add(
      name, run_folder, spice::Settings{}, [](spice::Session&) {},
      [name, sleep_milliseconds](spice::Session& session, const json& request) {
        long long started = now_nanoseconds();
        std::this_thread::sleep_for(std::chrono::milliseconds(sleep_milliseconds));
        return json{{"group", name},
                    {"folder", session.run_folder()},
                    {"index", request.at("index")},
                    {"started", started},
                    {"finished", now_nanoseconds()}};
      },
      workers);
}

// run folders of a group: the first, then -2, -3 and so on
std::vector<std::string> group_folders(const std::string& run_folder, int workers) {
  std::vector<std::string> folders = {run_folder};
  for (int k = 2; k <= workers; ++k) folders.push_back(run_folder + "-" + std::to_string(k));
  return folders;
}

bool is_one_of(const std::string& folder, const std::vector<std::string>& folders) {
  return std::find(folders.begin(), folders.end(), folder) != folders.end();
}

Batch echo_batch(const std::vector<size_t>& groups) {
  Batch requests;
  for (size_t k = 0; k < groups.size(); ++k)
    requests.push_back({groups[k], json{{"op", "echo"}, {"index", k}}});
  return requests;
}

// Most handler runs under way at one moment. A handler runs inside the
// time its request is in flight, so this never exceeds the pool's count.
int most_at_once(const std::vector<json>& replies) {
  std::vector<std::pair<long long, int>> events;
  for (const auto& reply : replies) {
    events.push_back({reply.at("started").get<long long>(), +1});
    events.push_back({reply.at("finished").get<long long>(), -1});
  }
  std::sort(events.begin(), events.end());
  int running = 0;
  int most    = 0;
  for (const auto& [time, step] : events) {
    running += step;
    most = std::max(most, running);
  }
  return most;
}

// the cost report's row for one worker and request kind, null if none
json cost_row(const json& report, const std::string& worker, const std::string& op) {
  for (const auto& row : report)
    if (row.at("worker") == worker && row.at("op") == op) return row;
  return nullptr;
}

size_t line_count(const std::string& path) {
  std::ifstream file(path);
  size_t        count = 0;
  for (std::string line; std::getline(file, line);) ++count;
  return count;
}

}  // namespace

// ---------------------------------------------------------------------------
// Groups
// ---------------------------------------------------------------------------

TEST(Pool, RequestsRunOnlyOnWorkersOfTheirOwnGroup) {
  const std::string base = fresh_folder("pool", "own_group");
  spice::Pool       pool(4);
  const size_t      tt = add_echo_group(pool, "tt", base + "/tt", 3, 20);
  const size_t      ss = add_echo_group(pool, "ss", base + "/ss", 3, 20);

  const std::map<size_t, std::string>              names   = {{tt, "tt"}, {ss, "ss"}};
  const std::map<size_t, std::vector<std::string>> folders = {
      {tt, group_folders(base + "/tt", 3)}, {ss, group_folders(base + "/ss", 3)}};

  // seven requests for tt and two for ss
  const std::vector<std::pair<std::string, std::vector<size_t>>> orders = {
      {"tt first",    {tt, tt, tt, tt, tt, tt, tt, ss, ss}},
      {"ss first",    {ss, ss, tt, tt, tt, tt, tt, tt, tt}},
      {"interleaved", {tt, ss, tt, ss, tt, tt, tt, tt, tt}},
  };
  for (const auto& [order, groups] : orders) {
    SCOPED_TRACE(order);
    std::vector<json> replies = pool.run(echo_batch(groups));
    ASSERT_EQ(replies.size(), groups.size());
    for (size_t k = 0; k < replies.size(); ++k) {
      const json& reply = replies[k];
      EXPECT_EQ(reply.at("index"), k);
      EXPECT_EQ(reply.at("group"), names.at(groups[k])) << reply.dump();
      EXPECT_TRUE(is_one_of(reply.at("folder"), folders.at(groups[k]))) << reply.dump();
    }
    EXPECT_LE(most_at_once(replies), 4);
  }
}

TEST(Pool, BusyWorkersShareTheirGroupsRequests) {
  const std::string base = fresh_folder("pool", "spread");
  spice::Pool       pool(3);
  const size_t      tt = add_echo_group(pool, "tt", base + "/tt", 3, 200);

  std::vector<json>     replies = pool.run(echo_batch({tt, tt, tt}));
  std::set<std::string> used;
  for (const auto& reply : replies) used.insert(reply.at("folder").get<std::string>());
  const auto folders = group_folders(base + "/tt", 3);
  EXPECT_EQ(used, std::set<std::string>(folders.begin(), folders.end()));
}

TEST(Pool, JobsBoundRequestsInFlightAndIdleGroupsNeverStart) {
  const std::string base = fresh_folder("pool", "bounded");
  spice::Pool       pool(2);
  const size_t      tt = add_echo_group(pool, "tt", base + "/tt", 3, 100);
  add_echo_group(pool, "ss", base + "/ss", 2, 0);

  std::vector<json> replies = pool.run(echo_batch({tt, tt, tt, tt, tt}));
  ASSERT_EQ(replies.size(), 5u);
  EXPECT_LE(most_at_once(replies), 2);

  // a worker's session makes its run folder as it starts
  EXPECT_FALSE(fs::exists(base + "/ss"));
  EXPECT_FALSE(fs::exists(base + "/ss-2"));
}

TEST(Pool, EmptyBatchStartsNoWorker) {
  const std::string base = fresh_folder("pool", "empty");
  spice::Pool       pool(2);
  add_echo_group(pool, "tt", base + "/tt", 2, 0);
  EXPECT_TRUE(pool.run({}).empty());
  EXPECT_FALSE(fs::exists(base + "/tt"));
}

// ---------------------------------------------------------------------------
// Live workers bounded by jobs
// ---------------------------------------------------------------------------

namespace {

// when this process's session opened; every worker is a process of its own
long long session_opened = 0;

// A group whose setup notes when the worker opened its session and whose
// handler answers with the worker's process, that time and when it ran.
size_t add_lifetime_group(spice::Pool& pool, const std::string& name,
                          const std::string& run_folder) {
  return pool.add(
      name, run_folder, spice::Settings{},
      [](spice::Session&) { session_opened = now_nanoseconds(); },
      [name](spice::Session&, const json& request) {
        std::this_thread::sleep_for(std::chrono::milliseconds(30));
        return json{{"group", name}, {"pid", ::getpid()}, {"opened", session_opened},
                    {"index", request.at("index")}, {"finished", now_nanoseconds()}};
      });
}

// Most worker processes alive at one moment, each taken as alive from its
// session's opening to its last reply. A stopped worker is reaped before
// the next one starts, so this never exceeds the pool's count.
int most_alive(const std::vector<json>& replies) {
  std::map<int, std::pair<long long, long long>> life;
  for (const auto& reply : replies) {
    int pid = reply.at("pid").get<int>();
    auto [it, fresh] = life.insert({pid, {reply.at("opened").get<long long>(), 0}});
    it->second.second = std::max(it->second.second, reply.at("finished").get<long long>());
  }
  std::vector<std::pair<long long, int>> events;
  for (const auto& [pid, span] : life) {
    events.push_back({span.first, +1});
    events.push_back({span.second, -1});
  }
  std::sort(events.begin(), events.end());
  int alive = 0, most = 0;
  for (const auto& [time, step] : events) {
    alive += step;
    most = std::max(most, alive);
  }
  return most;
}

}  // namespace

TEST(Pool, LiveWorkersNeverExceedJobsAndEachDeckLoadsOnce) {
  const std::string base = fresh_folder("pool", "live_bound");
  spice::Pool       pool(2);
  std::vector<size_t> groups;
  for (const char* name : {"tt", "ss", "ff", "tt-tran"})
    groups.push_back(add_lifetime_group(pool, name, base + "/" + name));

  // three requests a group, interleaved
  Batch requests;
  for (int round = 0; round < 3; ++round)
    for (size_t g : groups)
      requests.push_back({g, json{{"op", "echo"}, {"index", requests.size()}}});
  std::vector<json> replies = pool.run(requests);
  ASSERT_EQ(replies.size(), 12u);
  for (size_t k = 0; k < replies.size(); ++k) EXPECT_EQ(replies[k].at("index"), k);
  EXPECT_LE(most_alive(replies), 2);
  EXPECT_EQ(pool.total_starts(), 4);
  for (const char* name : {"tt", "ss", "ff", "tt-tran"})
    EXPECT_EQ(pool.starts_by_group().at(name), 1) << name;
  EXPECT_GT(pool.peak_resident_kb(), 0);
}

TEST(Pool, StoppedDeckLoadsAgainForALaterBatch) {
  const std::string base = fresh_folder("pool", "reload");
  spice::Pool       pool(1);
  const size_t      tt = add_lifetime_group(pool, "tt", base + "/tt");
  const size_t      ss = add_lifetime_group(pool, "ss", base + "/ss");

  json first  = pool.run({{tt, json{{"op", "echo"}, {"index", 0}}}})[0];
  json second = pool.run({{ss, json{{"op", "echo"}, {"index", 0}}}})[0];
  json third  = pool.run({{tt, json{{"op", "echo"}, {"index", 0}}}})[0];
  EXPECT_NE(first.at("pid"), third.at("pid"));
  EXPECT_EQ(pool.starts_by_group().at("tt"), 2);
  EXPECT_EQ(pool.starts_by_group().at("ss"), 1);
  EXPECT_EQ(pool.total_starts(), 3);
}

// Each worker holds exactly one socket, its own end: the third worker of a
// pool once also held the parent's ends of the first two.
TEST(Pool, WorkerHoldsNoOtherWorkersSocket) {
  const std::string base = fresh_folder("pool", "sockets");
  spice::Pool       pool(3);
  const size_t      tt = pool.add(
      "tt", base + "/tt", spice::Settings{}, [](spice::Session&) {},
      [](spice::Session&, const json&) {
        int sockets = 0;
        for (const auto& entry : fs::directory_iterator("/proc/self/fd")) {
          std::error_code error;
          fs::path target = fs::read_symlink(entry.path(), error);
          if (!error && target.string().rfind("socket:", 0) == 0) ++sockets;
        }
        std::this_thread::sleep_for(std::chrono::milliseconds(100));
        return json{{"sockets", sockets}};
      },
      3);
  std::vector<json> replies = pool.run(echo_batch({tt, tt, tt}));
  for (const auto& reply : replies) EXPECT_EQ(reply.at("sockets"), 1) << reply.dump();
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

TEST(Pool, FailedRequestFailsTheBatchNamingWorkerAndDeck) {
  const std::string base  = fresh_folder("pool", "failed_request");
  const std::string calls = base + "/calls.txt";
  const std::string deck  = case_text("divider_sweep.sp");
  spice::Pool       pool(4);
  const size_t      tt = pool.add(
      "tt", base + "/tt", spice::Settings{},
      [deck](spice::Session& session) { session.load(deck, "divider"); },
      [calls](spice::Session&, const json& request) {
        // Every handler notes its call just before it answers, so a batch
        // that ended early would leave the sleeping ones unnoted.
        if (request.value("refuse", false)) {
          std::ofstream(calls, std::ios::app) << "refused\n";
          throw std::runtime_error("level refused");
        }
        std::this_thread::sleep_for(std::chrono::milliseconds(300));
        std::ofstream(calls, std::ios::app) << "answered\n";
        return json{{"index", request.at("index")}};
      },
      2);

  Batch requests;
  for (int k = 0; k < 4; ++k)
    requests.push_back({tt, json{{"op", "level"}, {"index", k}, {"refuse", k == 0}}});

  std::string message;
  try {
    pool.run(requests);
    ADD_FAILURE() << "the batch passed although one request failed";
  } catch (const spice::SpiceError& error) {
    message = error.what();
  }
  EXPECT_EQ(line_count(calls), 4u);
  EXPECT_TRUE(contains(message, "level refused")) << message;

  // the worker named is the one whose deck is named
  int named = 0;
  for (const auto& [worker, folder] :
       std::vector<std::pair<std::string, std::string>>{{"tt", base + "/tt"},
                                                        {"tt-2", base + "/tt-2"}}) {
    if (!contains(message, "worker " + worker + " (run folder " + folder + ")")) continue;
    ++named;
    EXPECT_TRUE(contains(message, folder + "/divider.sp")) << message;
  }
  EXPECT_EQ(named, 1) << message;

  // the pool answers the next batch in order
  Batch next;
  for (int k = 0; k < 3; ++k) next.push_back({tt, json{{"op", "level"}, {"index", k}}});
  std::vector<json> replies = pool.run(next);
  ASSERT_EQ(replies.size(), 3u);
  for (size_t k = 0; k < replies.size(); ++k) EXPECT_EQ(replies[k].at("index"), k);
}

TEST(Pool, FailedRequestKeepsItsErrorInItsOwnReplyWhenAsked) {
  const std::string base = fresh_folder("pool", "kept_error");
  const std::string deck = case_text("divider_sweep.sp");
  spice::Pool       pool(2);
  const size_t      tt = pool.add(
      "tt", base + "/tt", spice::Settings{},
      [deck](spice::Session& session) { session.load(deck, "divider"); },
      [](spice::Session&, const json& request) {
        if (request.value("refuse", false)) throw std::runtime_error("level refused");
        return json{{"index", request.at("index")}};
      });

  Batch requests;
  for (int k = 0; k < 3; ++k)
    requests.push_back({tt, json{{"op", "level"}, {"index", k}, {"refuse", k == 1}}});
  const std::vector<json> replies = pool.run_keeping_errors(requests);
  ASSERT_EQ(replies.size(), 3u);
  EXPECT_EQ(replies[0].at("index"), 0);
  EXPECT_EQ(replies[2].at("index"), 2);
  ASSERT_TRUE(replies[1].contains("error")) << replies[1].dump();
  const std::string message = replies[1].at("error").get<std::string>();
  EXPECT_TRUE(contains(message, "worker tt (run folder " + base + "/tt): ")) << message;
  EXPECT_TRUE(contains(message, "level refused")) << message;

  // the same batch through run fails with the same message
  std::string thrown;
  try {
    pool.run(requests);
  } catch (const spice::SpiceError& error) {
    thrown = error.what();
  }
  EXPECT_EQ(thrown, message);
}

TEST(Pool, DeckThatFailsToLoadFailsTheBatch) {
  const std::string base = fresh_folder("pool", "failed_load");
  const std::string deck = case_text("unknown_model.sp");
  spice::Pool       pool(1);
  const size_t      ss = pool.add(
      "ss", base + "/ss", spice::Settings{},
      [deck](spice::Session& session) { session.load(deck, "unknown_model"); },
      [](spice::Session&, const json&) { return json{{"ran", true}}; });

  std::string message;
  try {
    pool.run({{ss, json{{"op", "level"}}}});
    ADD_FAILURE() << "the batch passed although the deck did not load";
  } catch (const spice::SpiceError& error) {
    message = error.what();
  }
  EXPECT_TRUE(contains(message, "worker ss (run folder " + base + "/ss)")) << message;
  EXPECT_TRUE(contains(message, base + "/ss/unknown_model.sp")) << message;
}

TEST(Pool, RequestForMissingGroupFails) {
  const std::string base = fresh_folder("pool", "missing_group");
  spice::Pool       pool(2);
  const size_t      tt = add_echo_group(pool, "tt", base + "/tt", 1, 0);

  EXPECT_THROW(pool.run({{tt, json{{"op", "echo"}, {"index", 0}}},
                         {tt + 1, json{{"op", "echo"}, {"index", 1}}}}),
               std::runtime_error);
  EXPECT_FALSE(fs::exists(base + "/tt"));

  spice::Pool empty(1);
  EXPECT_THROW(empty.run({{0, json{{"op", "echo"}, {"index", 0}}}}), std::runtime_error);
}

// The pool adds "worker" and "run_folder" to each reply while it collects
// them, and the child adds "cost"; a handler's own keys of those names must
// still come back.
TEST(Pool, ReplyKeepsEveryKeyTheHandlerSet) {
  const std::string base = fresh_folder("pool", "reply_keys");
  spice::Pool       pool(1);
  const size_t      tt = pool.add(
      "tt", base + "/tt", spice::Settings{}, [](spice::Session&) {},
      [](spice::Session& session, const json&) {
        return json{{"worker", "handler"}, {"run_folder", session.run_folder()}, {"cost", 7}};
      });

  std::vector<json> replies = pool.run({{tt, json{{"op", "echo"}}}});
  ASSERT_EQ(replies.size(), 1u);
  EXPECT_EQ(replies[0].value("worker", json()), "handler") << replies[0].dump();
  EXPECT_EQ(replies[0].value("run_folder", json()), base + "/tt") << replies[0].dump();
  EXPECT_EQ(replies[0].value("cost", json()), 7) << replies[0].dump();
}

// A worker that dies without a reply must fail the batch with its name; the
// pool is then destroyed, and the process must survive that.
TEST(PoolDeathTest, WorkerThatDiesFailsTheBatchAndThePoolClosesCleanly) {
  const std::string base = fresh_folder("pool", "dead_worker");
  EXPECT_EXIT(
      {
        {
          spice::Pool  pool(2);
          const size_t tt = pool.add(
              "tt", base + "/tt", spice::Settings{}, [](spice::Session&) {},
              [](spice::Session&, const json& request) {
                if (request.value("die", false)) std::_Exit(3);
                std::this_thread::sleep_for(std::chrono::milliseconds(200));
                return json{{"ran", true}};
              },
              2);
          std::string message = error_of([&] {
            pool.run({{tt, json{{"op", "echo"}, {"die", true}}}, {tt, json{{"op", "echo"}}}});
          });
          std::fprintf(stderr, "batch error: %s\n", message.c_str());
        }
        std::fprintf(stderr, "pool closed\n");
        std::exit(0);
      },
      ::testing::ExitedWithCode(0), "batch error: worker tt.* ended without a reply");
}

// A worker killed while it writes a long reply fails that request, with its
// deck named, and the pool returns once the other worker has answered. The
// alarm turns a hang into a failure.
TEST(PoolDeathTest, WorkerKilledWritingALongReplyFailsItsRequest) {
  const std::string base     = fresh_folder("pool", "killed_writing");
  const std::string pid_file = base + "/long.pid";
  EXPECT_EXIT(
      {
        ::alarm(60);
        spice::Pool  pool(2);
        const size_t long_reply = pool.add(
            "long", base + "/long", spice::Settings{}, [](spice::Session&) {},
            [pid_file](spice::Session&, const json&) {
              std::ofstream(pid_file) << ::getpid() << "\n";
              return json{{"text", std::string(64u << 20, 'x')}};
            });
        const size_t other = add_echo_group(pool, "other", base + "/other", 1, 300);
        // the kill comes while the worker sits in send() with its reply
        // (x86-64 system call 44, sendto, as /proc/PID/syscall shows it)
        std::thread killer([pid_file] {
          for (int k = 0; k < 600 && !fs::exists(pid_file); ++k)
            std::this_thread::sleep_for(std::chrono::milliseconds(10));
          int pid = 0;
          std::ifstream(pid_file) >> pid;
          if (pid <= 0) return;
          const long long give_up = now_nanoseconds() + 30'000'000'000LL;
          while (now_nanoseconds() < give_up) {
            std::string call;
            std::ifstream("/proc/" + std::to_string(pid) + "/syscall") >> call;
            if (call == "44") {
              std::fprintf(stderr, "killed in send\n");
              break;
            }
          }
          ::kill(pid, SIGKILL);
        });
        std::string message = error_of([&] {
          pool.run({{long_reply, json{{"op", "long"}}}, {other, json{{"op", "echo"}, {"index", 1}}}});
        });
        killer.join();
        std::fprintf(stderr, "batch error: %s\n", message.c_str());
        std::exit(0);
      },
      ::testing::ExitedWithCode(0),
      "killed in send(.|\n)*batch error: worker long .*ended without a reply \\(deck .*long");
}

// ---------------------------------------------------------------------------
// Costs
// ---------------------------------------------------------------------------

TEST(Pool, CostReportMatchesHandCountedSweeps) {
  const std::string base = fresh_folder("pool", "sweep_cost");
  const std::string deck = case_text("divider_sweep.sp");
  spice::Pool       pool(1);
  const size_t      divider = pool.add(
      "divider", base + "/divider", spice::Settings{},
      [deck](spice::Session& session) { session.load(deck, "divider"); },
      [](spice::Session& session, const json&) {
        session.command("dc vsupply 0 1 0.1");
        session.count_points(11);
        std::vector<double> out = session.real_vector("out");
        return json{{"levels", out.size()}, {"last", out.back()}};
      });

  std::vector<json> replies =
      pool.run({{divider, json{{"op", "sweep"}}}, {divider, json{{"op", "sweep"}}}});
  ASSERT_EQ(replies.size(), 2u);
  for (const auto& reply : replies) {
    EXPECT_EQ(reply.at("levels"), 11);
    EXPECT_NEAR(reply.at("last").get<double>(), 0.5, 1e-9);
  }

  // Each sweep takes 11 levels (0, 0.1, ..., 1.0 V), so two take 22.
  const json report = pool.cost_report();
  const json sweep  = cost_row(report, "divider", "sweep");
  ASSERT_TRUE(sweep.is_object()) << report.dump(2);
  EXPECT_EQ(sweep.at("group"), "divider");
  EXPECT_EQ(sweep.at("count"), 2);
  EXPECT_EQ(sweep.at("points"), 22);
  EXPECT_EQ(sweep.at("transient_ops"), 0);
  EXPECT_GE(sweep.at("cpu_seconds").get<double>(), 0.0);

  // one Newton iteration a level at least
  EXPECT_GE(sweep.at("iterations").get<long>(), 22);

  const json load = cost_row(report, "divider", "load");
  ASSERT_TRUE(load.is_object()) << report.dump(2);
  EXPECT_EQ(load.at("count"), 1);
  EXPECT_EQ(load.at("points"), 0);
  EXPECT_GE(load.at("cpu_seconds").get<double>(), 0.0);
  EXPECT_EQ(report.size(), 2u) << report.dump(2);
}

TEST(Pool, CostReportCountsTransientOperatingPoints) {
  const std::string base = fresh_folder("pool", "transient_op");
  const std::string deck = case_text("floating_node.sp");
  spice::Pool       pool(1);
  const size_t      floating = pool.add(
      "floating", base + "/floating", spice::Settings{},
      [deck](spice::Session& session) { session.load(deck, "floating"); },
      [](spice::Session& session, const json&) {
        session.command("op");
        return json{{"out", session.real_vector("out").at(0)}};
      });

  // The default optran skips gmin and source stepping, so the singular
  // matrix at out goes straight to a transient, which charges it to half.
  std::vector<json> replies = pool.run({{floating, json{{"op", "operating_point"}}}});
  ASSERT_EQ(replies.size(), 1u);
  EXPECT_NEAR(replies[0].at("out").get<double>(), 0.5, 0.01);

  const json report = pool.cost_report();
  const json row    = cost_row(report, "floating", "operating_point");
  ASSERT_TRUE(row.is_object()) << report.dump(2);
  EXPECT_EQ(row.at("count"), 1);
  EXPECT_GE(row.at("transient_ops").get<long>(), 1);
  EXPECT_GT(row.at("iterations").get<long>(), 0);
}

// ---------------------------------------------------------------------------
// Sharing jobs
// ---------------------------------------------------------------------------

TEST(Pool, WorkersPerGroupShareTheJobs) {
  EXPECT_EQ(spice::workers_per_group(8, 3), 3);
  EXPECT_EQ(spice::workers_per_group(2, 3), 1);
  EXPECT_EQ(spice::workers_per_group(1, 1), 1);
  EXPECT_EQ(spice::workers_per_group(8, 0), 1);
  EXPECT_EQ(spice::workers_per_group(0, 0), 1);
}
